# ----------------------------------------------------------------------------
# synthetic.py    Bench runs written by the tests
# ----------------------------------------------------------------------------

import cmath
import math
import os
import random
import statistics

CHANNELS = range(8)

# ngspice lines around the figures
HEAD = [
    "",
    "Note: Compatibility modes selected: hs a",
    "",
    "Circuit: * synthetic bench, tt",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    " Reference value :  0.00000e+00",
    "No. of Data Rows : 181",
    "crossing            =  5.142375e+08",
    "drawn               =  1.39128e-12 from=  1.10000e-09 to=  2.31000e-08",
    "gate                =  2.294690e-09",
    "before              =  9.000000e-01",
]
TAIL = ["Note: Simulation executed from .control section "]


# ----------------------------------------------------------------------------
# Number formats
# ----------------------------------------------------------------------------

def stored(value):
    """A value as wrdata writes it, to 9 digits."""
    return float(f"{value:.8e}")


def printed(value):
    """A figure as ngspice prints it, to 7 digits or 6 when negative."""
    return f"{value:.6e}" if value >= 0 else f"{value:.5e}"


def exact(value):
    return f"{value:.15e}"


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def wrdata_text(blocks):
    lines = []
    for names, rows in blocks:
        lines.append(" " + " ".join(f"{name:<15}" for name in names))
        for row in rows:
            lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return path


def measured(value, digits=6):
    """A value as meas prints it, or the text given."""
    return value if isinstance(value, str) else f"{value:.{digits}e}"


def step_lines(steps):
    """meas lines of each step, with an integral as (value, from, to)."""
    lines = []
    for step in steps:
        for name, value in step.items():
            if value is None:
                continue
            if isinstance(value, tuple):
                energy, start, stop = (measured(part, 5) for part in value)
                text = f"{energy} from=  {start} to=  {stop}"
            else:
                text = measured(value)
            lines.append(f"{name:<20}=  {text}")
    return lines


def log_text(figures, extra=(), digits=printed, steps=(), head=HEAD):
    lines = list(head) + step_lines(steps)
    for name, value in figures.items():
        if value is None:
            continue
        lines.append(f"{name} = {value if isinstance(value, str) else digits(value)}")
    lines += list(extra)
    return "\n".join(lines + TAIL) + "\n"


# ----------------------------------------------------------------------------
# Measures as the benches take them
# ----------------------------------------------------------------------------

def when(scale, values, level, edge):
    """meas when VALUE=level rise=1 or fall=1, by its own walk of the points."""
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if edge == "fall" and before > level >= after or edge == "rise" and before < level <= after:
            return scale[index - 1] + (level - before) * (scale[index] - scale[index - 1]) / (after - before)
    raise ValueError(f"no {edge} through {level}")


def find_at(scale, values, point):
    for index in range(1, len(values)):
        if scale[index - 1] <= point <= scale[index]:
            share = (point - scale[index - 1]) / (scale[index] - scale[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{point} outside the scale")


def integrate(scale, values, start, stop):
    """Trapezoids from start to stop, both ends interpolated."""
    points = [(start, find_at(scale, values, start))]
    points += [(time, value) for time, value in zip(scale, values) if start < time < stop]
    points.append((stop, find_at(scale, values, stop)))
    return sum((right[0] - left[0]) * (right[1] + left[1]) / 2
               for left, right in zip(points, points[1:]))


def by_figure(comparisons):
    return {comparison.figure: comparison for comparison in comparisons}


def failed(comparisons):
    return sorted(comparison.figure for comparison in comparisons if not comparison.passed)


def pwl(points, time):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= time <= right:
            return low + (high - low) * (time - left) / (right - left)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def greatest(keys, values):
    """The bench's pick: the first key whose value is strictly above all before it."""
    best = None
    for key in keys:
        if best is None or values[key] > values[best]:
            best = key
    return best


def least(keys, values):
    best = None
    for key in keys:
        if best is None or values[key] < values[best]:
            best = key
    return best


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Run:
    """A bench run: the written waveforms and the log of the same run."""

    bench = ""
    step_names = ()

    # Text and figures are kept by the run's settings, because many tests
    # write the same run.
    rendered = {}

    def render(self):
        key = (type(self).__name__, repr(sorted(vars(self).items())))
        if key not in Run.rendered:
            blocks = self.blocks()
            Run.rendered[key] = (wrdata_text(blocks), self.figures(blocks=blocks), self.steps(blocks=blocks))
        text, figures, steps = Run.rendered[key]
        return text, dict(figures), steps

    def steps(self, blocks=None):
        return []

    def head(self):
        """HEAD without the lines of meas that this bench prints itself."""
        return [line for line in HEAD if line.split("=")[0].strip() not in self.step_names]

    def write(self, folder, figures=None, extra=(), digits=printed, corner="tt", worker="worker_0", steps=None):
        """Write the run into a worker folder; figures and steps replace the bench's own."""
        text, shown, own = self.render()
        shown.update(figures or {})
        place = os.path.join(str(folder), worker)
        write(os.path.join(place, f"{self.bench}.txt"), text)
        write(os.path.join(place, f"{self.bench}_{corner}.log"),
              log_text(shown, extra, digits, own if steps is None else steps, self.head()))
        return str(folder)

    def data_path(self, folder):
        return os.path.join(str(folder), "worker_0", f"{self.bench}.txt")

    def log_path(self, folder, corner="tt"):
        return os.path.join(str(folder), "worker_0", f"{self.bench}_{corner}.log")


class RonRun(Run):
    """Ron over the input: base plus a bump of the given height at 1.1 V."""

    bench = "ron"

    def __init__(self):
        self.levels = [step / 100 for step in range(181)]
        self.base = [50.0 + 0.3 * channel for channel in CHANNELS]
        self.bump = [60.0 - 2.0 * channel for channel in CHANNELS]
        self.channels = list(CHANNELS)

    def resistance(self, channel, level):
        return self.base[channel] + self.bump[channel] * math.exp(-((level - 1.1) / 0.25) ** 2)

    def blocks(self):
        blocks = []
        for channel in self.channels:
            rows = [[stored(level), stored(1e-3 / self.resistance(channel, level)), channel]
                    for level in self.levels]
            blocks.append((["v-sweep", "i(bforce)", "sweep_channel"], rows))
        return blocks

    def figures(self, blocks=None):
        rows = {}
        for names, block in blocks or self.blocks():
            for level, current, channel in block:
                rows[(int(channel), level)] = 1e-3 / current
        worst = greatest(list(rows), rows)
        middle = {key[0]: ohms for key, ohms in rows.items() if abs(key[1] - 0.9) < 1e-9}
        mid = greatest(sorted(middle), middle)
        return {"ron_max_ohm": rows[worst], "ron_max_channel": worst[0], "ron_max_level_v": worst[1],
                "ron_mid_ohm": middle.get(mid, 1.0), "ron_mid_channel": mid if middle else 0}


class BandwidthRun(Run):
    """Gain that falls linearly in frequency, so the -3 dB point is exactly the corner."""

    bench = "bandwidth"

    def __init__(self):
        self.frequencies = [stored(1e3 * 10 ** (step / 20)) for step in range(141)]
        self.levels = [0.0, 0.9, 1.8]
        self.corner = {(channel, level): 3e8 + 1e7 * channel + 2e7 * level
                       for channel in CHANNELS for level in self.levels}
        self.gain = None

    def response(self, frequency, corner):
        if self.gain is not None:
            decibels = self.gain(frequency, corner)
        else:
            decibels = -3 * (frequency - self.frequencies[0]) / (corner - self.frequencies[0])
        return 10 ** (decibels / 20) * cmath.exp(-1j * math.atan(frequency / corner))

    def blocks(self):
        blocks = []
        for (channel, level), corner in self.corner.items():
            rows = []
            for frequency in self.frequencies:
                value = self.response(frequency, corner)
                rows.append([frequency, stored(value.real), stored(value.imag), level, channel])
            blocks.append((["frequency", "v(out)", "v(out)", "ac_level", "ac_channel"], rows))
        return blocks

    def crossings(self, edge="fall", blocks=None):
        found = {}
        for names, rows in blocks or self.blocks():
            decibels = [20 * math.log10(math.hypot(row[1], row[2])) for row in rows]
            gain = [value - decibels[0] for value in decibels]
            found[(int(rows[0][4]), rows[0][3])] = when([row[0] for row in rows], gain, -3.0, edge) / 1e6
        return found

    def figures(self, edge="fall", blocks=None):
        corners = self.crossings(edge, blocks)
        worst = least(list(corners), corners)
        return {"f3db_mhz": corners[worst], "f3db_channel": worst[0], "f3db_level_v": worst[1]}


class PedestalRun(Run):
    """out settles by the given step (mV) after the gate edge at 2.3 ns."""

    bench = "pedestal"
    step_names = ("gate", "before", "after")
    settle = 5e-9

    def __init__(self):
        self.times = [stored(step * 100e-12) for step in range(251)]
        self.jump = {channel: -1.874 + 0.1 * channel for channel in CHANNELS}
        self.enable = [(0, 1.8), (2.2e-9, 1.8), (2.4e-9, 0.0), (25e-9, 0.0)]
        self.edge = [(0, 1.8), (2e-9, 1.8), (2.2e-9, 0.0), (25e-9, 0.0)]

    def out(self, channel, time):
        if time <= 2.3e-9:
            return 0.9
        return 0.9 + self.jump[channel] / 1000 * (1 - math.exp(-(time - 2.3e-9) / self.settle))

    def blocks(self):
        blocks = []
        for channel in self.jump:
            names = ["time", "v(out)", f"v(xdut.xmux.xch{channel}.en)", "v(edge)", "v(vdd)", "step_channel"]
            rows = [[time, stored(self.out(channel, time)), stored(pwl(self.enable, time)),
                     stored(pwl(self.edge, time)), 1.8, channel] for time in self.times]
            blocks.append((names, rows))
        return blocks

    def steps(self, edge="fall", blocks=None):
        """gate, before and after of each channel, in the order of the blocks."""
        found = []
        for names, rows in blocks or self.blocks():
            times = [row[0] for row in rows]
            out = [row[1] for row in rows]
            gate = when(times, [row[2] for row in rows], rows[0][4] / 2, edge)
            found.append({"gate": gate, "before": find_at(times, out, 2e-9),
                          "after": find_at(times, out, gate + 20e-9)})
        return found

    def jumps(self, edge="fall", blocks=None):
        blocks = blocks or self.blocks()
        steps = self.steps(edge, blocks)
        return {int(rows[0][5]): (step["after"] - step["before"]) * 1000
                for (names, rows), step in zip(blocks, steps)}

    def figures(self, edge="fall", blocks=None):
        jumps = self.jumps(edge, blocks)
        sizes = {channel: abs(jump) for channel, jump in jumps.items()}
        worst = greatest(list(sizes), sizes)
        return {"pedestal_mv": sizes[worst], "pedestal_channel": worst,
                "pedestal_signed_mv": jumps[worst]}


class LeakageRun(Run):
    """One row for each channel with the pin at 0 V and at the supply."""

    bench = "leakage"
    supply = 1.8

    def __init__(self):
        self.current = {}
        for channel in CHANNELS:
            self.current[(channel, 0.0)] = -(6.1e-11 + 2e-12 * channel)
            self.current[(channel, self.supply)] = 4.1e-11 + 1e-12 * channel
        self.out = {}

    def blocks(self):
        blocks = []
        for (channel, level), current in self.current.items():
            out = self.out.get((channel, level), self.supply - level)
            blocks.append((["pin_level", "pin_channel", "out_level", "pin_current"],
                           [[level, channel, out, stored(current)]]))
        return blocks

    def figures(self, blocks=None):
        currents = {}
        for names, rows in blocks or self.blocks():
            level, channel, out, current = rows[0]
            currents[(int(channel), level)] = current * 1e9
        sizes = {key: abs(value) for key, value in currents.items()}
        worst = greatest(list(sizes), sizes)
        return {"leakage_na": sizes[worst], "leakage_channel": worst[0],
                "leakage_level_v": worst[1], "leakage_signed_na": currents[worst]}


class EnergyRun(Run):
    """Supply current of a static part and one pulse at each select edge."""

    bench = "energy"
    step_names = ("falling", "rising", "drawn")

    def __init__(self):
        self.times = [stored(step * 100e-12) for step in range(241)]
        self.scale = {channel: 1.0 + 0.05 * channel for channel in CHANNELS}
        self.changes = [(channel, (channel + 1) % 8) for channel in CHANNELS]
        self.old = [(0, 1.8), (2e-9, 1.8), (2.2e-9, 0.0), (24e-9, 0.0)]
        self.new = [(0, 0.0), (3e-9, 0.0), (3.2e-9, 1.8), (24e-9, 1.8)]

    def current(self, scale, time):
        pulses = 0.0
        for charge, centre in ((0.3e-12, 2.1e-9), (0.4e-12, 3.1e-9)):
            pulses += charge / (0.1e-9 * math.sqrt(2 * math.pi)) * math.exp(-((time - centre) / 0.1e-9) ** 2 / 2)
        return -scale * (20e-9 + pulses)

    def blocks(self):
        blocks = []
        for old, new in self.changes:
            names = ["time", "v(vdd)", "i(vsupply)", f"v(sel{old})", f"v(sel{new})", "old_channel", "new_channel"]
            rows = [[time, 1.8, stored(self.current(self.scale[old], time)), stored(pwl(self.old, time)),
                     stored(pwl(self.new, time)), old, new] for time in self.times]
            blocks.append((names, rows))
        return blocks

    def steps(self, opening=("old", "fall"), factor=1.0, lead=1e-9, blocks=None):
        """falling, rising and drawn of each change, in the order of the blocks.

        opening names the select and the edge that the bench takes for the
        old select's fall.
        """
        found = []
        for names, rows in blocks or self.blocks():
            times = [row[0] for row in rows]
            half = rows[0][1] / 2
            column = 3 if opening[0] == "old" else 4
            falling = when(times, [row[column] for row in rows], half, opening[1])
            rising = when(times, [row[4] for row in rows], half, "rise")
            power = [-row[1] * row[2] for row in rows]
            start, stop = falling - lead, rising + 20e-9
            found.append({"falling": falling, "rising": rising,
                          "drawn": (factor * integrate(times, power, start, stop), start, stop)})
        return found

    def energies(self, opening=("old", "fall"), factor=1.0, lead=1e-9, blocks=None):
        blocks = blocks or self.blocks()
        steps = self.steps(opening, factor, lead, blocks)
        return {(int(rows[0][5]), int(rows[0][6])): 1e12 * step["drawn"][0]
                for (names, rows), step in zip(blocks, steps)}

    def figures(self, opening=("old", "fall"), factor=1.0, lead=1e-9, blocks=None):
        drawn = self.energies(opening, factor, lead, blocks)
        worst = greatest(list(drawn), drawn)
        return {"energy_pj": drawn[worst], "energy_from": worst[0], "energy_to": worst[1]}


class MismatchRun:
    """Monte Carlo shares of the mismatch bench and the tool's summary."""

    def __init__(self, samples=40, shares=3):
        draw = random.Random(7)
        self.seeds = list(range(1, samples + 1))
        self.ron = {seed: (draw.gauss(54.6, 0.23), draw.gauss(54.6, 0.23)) for seed in self.seeds}
        self.shares = shares
        self.sample_figures = {}
        self.extra = {}

    def delta(self, seed):
        first, second = self.ron[seed]
        return 100 * (first - second) / ((first + second) / 2)

    def sample_lines(self, seed):
        first, second = self.ron[seed]
        figures = {"ron0_ohm": printed(first), "ron7_ohm": printed(second),
                   "ron_delta_pct": printed(self.delta(seed))}
        figures.update(self.sample_figures.get(seed, {}))
        lines = [f"@sample {seed}", "Reset re-loads circuit * mismatch bench of mux8, tt",
                 "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{name} = {value}" for name, value in figures.items() if value is not None]
        return lines + list(self.extra.get(seed, []))

    def recomputed(self):
        """Differences from the Ron values as printed, which the check reads."""
        values = []
        for seed in self.seeds:
            first, second = (float(printed(value)) for value in self.ron[seed])
            values.append(100 * (first - second) / ((first + second) / 2))
        return values

    def summary(self, **changes):
        deltas = [float(printed(self.delta(seed))) for seed in self.seeds]
        row = {"count": len(deltas), "mean": statistics.mean(deltas), "sigma": statistics.stdev(deltas),
               "least": min(deltas), "greatest": max(deltas)}
        row.update(changes)
        return row

    def write(self, folder, summary=None, head=()):
        folder = str(folder)
        per_share = -(-len(self.seeds) // self.shares)
        for share in range(self.shares):
            seeds = self.seeds[share * per_share:(share + 1) * per_share]
            lines = list(HEAD) + (list(head) if share == 0 else [])
            for seed in seeds:
                lines += self.sample_lines(seed)
            write(os.path.join(folder, "mismatch", f"worker_{share}", f"share_{share}.log"),
                  "\n".join(lines + TAIL) + "\n")
        row = summary if summary is not None else self.summary()
        path = os.path.join(folder, "mismatch.out")
        write(path, summary_text(row))
        return os.path.join(folder, "mismatch"), path


def summary_text(row, figure="ron_delta_pct"):
    lines = [f"{'figure':<16} {'count':>8} {'mean':>14} {'sigma':>14} {'least':>14} {'greatest':>14}"]
    if row is not None:
        lines.append(f"{figure:<16} {row['count']:>8} {row['mean']:>14.12g} {row['sigma']:>14.12g} "
                     f"{row['least']:>14.6g} {row['greatest']:>14.6g}")
    lines.append(f"{'ron0_ohm':<16} {40:>8} {54.5799:>14} {0.228744:>14} {54.1662:>14} {55.0826:>14}")
    lines.append("samples in build/mc/mismatch/samples.csv")
    return "\n".join(lines) + "\n"
