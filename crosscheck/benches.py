# ----------------------------------------------------------------------------
# benches.py    Bench figures against their recomputed values
# ----------------------------------------------------------------------------

import glob
import math
import os
import re
from contextlib import contextmanager

import numpy

from . import measures
from .tolerances import TOLERANCES, bound
from .waveforms import (CheckError, ascending, read_blocks, read_figures, read_samples, read_steps,
                        read_summary)

CHANNELS = range(8)

# printed level against a sweep level
LEVEL_MATCH     = 1e-6

# pedestal read-out times
PEDESTAL_BEFORE = 2e-9
PEDESTAL_SETTLE = 20e-9

# energy window around the select edges
ENERGY_LEAD     = 1e-9
ENERGY_TAIL     = 20e-9


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

class Comparison:
    """One figure as the bench printed it and as recomputed here.

    For the channel or level of a worst pick, measured and recomputed are
    the bench's pick and the one made here, and the difference is that of
    the recomputed value at the bench's pick to the recomputed worst.
    """

    def __init__(self, bench, figure, measured, recomputed, compared, reference, tolerance, note=""):
        self.bench = bench
        self.figure = figure
        self.measured = measured
        self.recomputed = recomputed
        self.note = note
        self.absolute = abs(compared - reference) if compared is not None else math.inf
        self.bound = bound(tolerance, reference)
        if reference == 0:
            self.difference = 0.0 if self.absolute == 0 else math.inf
            self.tolerance = TOLERANCES[tolerance].relative
        else:
            self.difference = self.absolute / abs(reference)
            self.tolerance = self.bound / abs(reference)

    @property
    def passed(self):
        return bool(self.absolute <= self.bound)


def value(bench, figure, measured, recomputed, tolerance=None):
    return Comparison(bench, figure, measured, recomputed, measured, recomputed, tolerance or figure)


def pick(bench, figure, measured, recomputed, values, worst, tolerance):
    """The bench's pick passes where its own recomputed value is near the worst.

    values maps each key of the data to its recomputed value, and measured
    is looked up there as printed.
    """
    compared = values.get(measured)
    note = "" if compared is not None else f"{measured} is not in the data"
    return Comparison(bench, figure, measured, recomputed, compared, worst, tolerance, note)


@contextmanager
def within(block):
    try:
        yield
    except measures.MeasureError as error:
        raise CheckError(f"{block.where()}: {error}") from None


def level_key(level, levels):
    """The sweep level that a printed level names, or the printed level."""
    for candidate in levels:
        if abs(candidate - level) <= LEVEL_MATCH:
            return candidate
    return level


def channel_key(number):
    return int(number) if number == round(number) else number


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def locate(folder, bench, corner):
    """Log of one corner's run of a bench and the file written beside it."""
    if not os.path.isdir(folder):
        raise CheckError(f"{folder}: no such folder")
    name = f"{bench}_{corner}.log"
    logs = sorted(glob.glob(os.path.join(glob.escape(folder), name))
                  + glob.glob(os.path.join(glob.escape(folder), "*", name)))
    if not logs:
        raise CheckError(f"{folder}: no {name} in it or in a folder below it")
    if len(logs) > 1:
        raise CheckError(f"{folder}: {len(logs)} copies of {name}: {', '.join(logs)}")
    log = logs[0]
    place = os.path.dirname(log)

    # A worker that runs two corners in turn rewrites the one wrdata file,
    # which then holds the last run only.
    others = sorted(path for path in glob.glob(os.path.join(glob.escape(place), f"{bench}_*.log"))
                    if path != log)
    if others:
        raise CheckError(f"{place}: {bench}.txt is shared by {name} and {', '.join(map(os.path.basename, others))}")
    return log, os.path.join(place, f"{bench}.txt")


def by_key(blocks, key, label):
    """Blocks by a key of each, which must not repeat."""
    found = {}
    for block in blocks:
        name = key(block)
        if name in found:
            text = label.format(*name) if isinstance(name, tuple) else label.format(name)
            raise CheckError(f"{block.where()}: {text} repeats the block at line {found[name].line}")
        found[name] = block
    return found


def every_channel(channels, path):
    missing = [channel for channel in CHANNELS if channel not in channels]
    extra = sorted(channel for channel in channels if channel not in CHANNELS)
    if missing:
        raise CheckError(f"{path}: no block for channel {', '.join(map(str, missing))}")
    if extra:
        raise CheckError(f"{path}: block for unknown channel {', '.join(map(str, extra))}")


def same_scale(blocks):
    """Fail unless every block is swept over the first block's points."""
    first = blocks[0].column(0)
    for block in blocks[1:]:
        if not numpy.array_equal(block.column(0), first):
            raise CheckError(f"{block.where()}: swept over other points than the block at line {blocks[0].line}")


def same_end(blocks):
    """Fail unless every block runs to the first block's last point."""
    last = blocks[0].column(0)[-1]
    for block in blocks[1:]:
        if block.column(0)[-1] != last:
            raise CheckError(f"{block.where(len(block) - 1)}: ends at {block.column(0)[-1]:g}, "
                             f"where the block at line {blocks[0].line} ends at {last:g}")


def header_channel(block, index, pattern, channel):
    """Fail unless the channel in a column's name is that of the block."""
    named = int(re.fullmatch(pattern, block.names[index]).group(1))
    if named != channel:
        raise CheckError(f"{block.where()}: {block.names[index]} in the block of channel {channel}")


# ----------------------------------------------------------------------------
# ron
# ----------------------------------------------------------------------------

def ron(folder, corner="tt"):
    log, path = locate(folder, "ron", corner)
    names = ["ron_max_ohm", "ron_max_channel", "ron_max_level_v", "ron_mid_ohm", "ron_mid_channel"]
    printed = read_figures(log, names)
    blocks = read_blocks(path, [r"v-sweep", r"i\(bforce\)", r"sweep_channel"])
    channels = by_key(blocks, lambda block: block.constant(2), "channel {}")
    every_channel(channels, path)
    same_scale(blocks)

    # every row
    rows = {}
    for channel, block in channels.items():
        levels = ascending(block)
        current = block.column(1)
        if numpy.any(current <= 0):
            row = int(numpy.argmax(current <= 0))
            raise CheckError(f"{block.where(row)}: channel {channel} passes no current to out")
        resistance = measures.ron(current)
        for level, ohms in zip(levels, resistance):
            rows[(channel, float(level))] = float(ohms)
    keys = list(rows)
    worst = keys[measures.greatest([rows[key] for key in keys])]
    per_channel = {channel: max(ohms for key, ohms in rows.items() if key[0] == channel)
                   for channel in channels}

    # mid-rail row of each channel
    middle = {}
    for channel, block in channels.items():
        found = [key for key in rows if key[0] == channel and abs(key[1] - 0.9) <= LEVEL_MATCH]
        if len(found) != 1:
            raise CheckError(f"{block.where()}: {len(found)} rows at 0.9 V, one expected")
        middle[channel] = rows[found[0]]
    mid_keys = sorted(middle)
    mid_worst = mid_keys[measures.greatest([middle[key] for key in mid_keys])]

    bench_channel = channel_key(printed["ron_max_channel"].value)
    levels = [key[1] for key in rows if key[0] == bench_channel]
    bench_level = level_key(printed["ron_max_level_v"].value, levels)
    return [
        value("ron", "ron_max_ohm", printed["ron_max_ohm"].value, rows[worst]),
        pick("ron", "ron_max_channel", bench_channel, worst[0],
             per_channel, rows[worst], "ron_max_ohm"),
        pick("ron", "ron_max_level_v", bench_level, worst[1],
             {key[1]: ohms for key, ohms in rows.items() if key[0] == bench_channel},
             rows[worst], "ron_max_ohm"),
        value("ron", "ron_mid_ohm", printed["ron_mid_ohm"].value, middle[mid_worst]),
        pick("ron", "ron_mid_channel", channel_key(printed["ron_mid_channel"].value), mid_worst,
             middle, middle[mid_worst], "ron_mid_ohm"),
    ]


# ----------------------------------------------------------------------------
# bandwidth
# ----------------------------------------------------------------------------

def bandwidth(folder, corner="tt"):
    log, path = locate(folder, "bandwidth", corner)
    printed = read_figures(log, ["f3db_mhz", "f3db_channel", "f3db_level_v"])
    blocks = read_blocks(path, [r"frequency", r"v\(out\)", r"v\(out\)", r"ac_level", r"ac_channel"])
    runs = by_key(blocks, lambda block: (block.constant(4), block.constant(3, whole=False)),
                  "channel {} at {:g} V")
    every_channel({key[0] for key in runs}, path)
    first_levels = sorted(key[1] for key in runs if key[0] == 0)
    for channel in CHANNELS:
        if sorted(key[1] for key in runs if key[0] == channel) != first_levels:
            raise CheckError(f"{path}: channel {channel} is swept over other levels than channel 0")
    same_scale(blocks)

    # -3 dB point of each block
    corners = {}
    for key, block in runs.items():
        frequency = ascending(block)
        with within(block):
            gain = measures.gain_db(block.column(1), block.column(2))
            corners[key] = measures.crossing(frequency, gain, -3.0, "fall") / 1e6
    keys = list(corners)
    worst = keys[measures.least([corners[key] for key in keys])]
    per_channel = {channel: min(mhz for key, mhz in corners.items() if key[0] == channel)
                   for channel in CHANNELS}

    bench_channel = channel_key(printed["f3db_channel"].value)
    levels = [key[1] for key in corners if key[0] == bench_channel]
    bench_level = level_key(printed["f3db_level_v"].value, levels)
    return [
        value("bandwidth", "f3db_mhz", printed["f3db_mhz"].value, corners[worst]),
        pick("bandwidth", "f3db_channel", bench_channel, worst[0],
             per_channel, corners[worst], "f3db_mhz"),
        pick("bandwidth", "f3db_level_v", bench_level, worst[1],
             {key[1]: mhz for key, mhz in corners.items() if key[0] == bench_channel},
             corners[worst], "f3db_mhz"),
    ]


# ----------------------------------------------------------------------------
# pedestal
# ----------------------------------------------------------------------------

def pedestal(folder, corner="tt"):
    log, path = locate(folder, "pedestal", corner)
    printed = read_figures(log, ["pedestal_mv", "pedestal_channel", "pedestal_signed_mv"])
    enable = r"v\(xdut\.xmux\.xch([0-7])\.en\)"
    blocks = read_blocks(path, [r"time", r"v\(out\)", enable, r"v\(edge\)", r"v\(vdd\)",
                                r"step_channel"])
    channels = by_key(blocks, lambda block: block.constant(5), "channel {}")
    every_channel(channels, path)
    same_end(blocks)

    # step of each channel
    jumps = {}
    gates = {}
    levels = {}
    for channel, block in channels.items():
        header_channel(block, 2, enable, channel)
        time = ascending(block)
        edge = block.column(3)
        half = block.column(4)[0] / 2
        with within(block):
            moved = measures.edge_start(edge)
            if edge[moved] > edge[0]:
                raise CheckError(f"{block.where(moved)}: v(edge) rises, a falling select edge expected")
            if not time[moved - 1] <= PEDESTAL_BEFORE <= time[moved]:
                raise CheckError(f"{block.where(moved)}: v(edge) starts to fall after "
                                 f"{time[moved - 1]:.6g} s, not at {PEDESTAL_BEFORE:g} s")
            out = block.column(1)
            gates[channel] = measures.crossing(time, block.column(2), half, "fall")
            settled = gates[channel] + PEDESTAL_SETTLE
            levels[channel] = (measures.value_at(time, out, PEDESTAL_BEFORE), measures.value_at(time, out, settled))
            jumps[channel] = 1000 * measures.step(time, out, PEDESTAL_BEFORE, settled)
    sizes = {channel: abs(jump) for channel, jump in jumps.items()}
    keys = sorted(sizes)
    worst = keys[measures.greatest([sizes[key] for key in keys])]

    bench_channel = channel_key(printed["pedestal_channel"].value)
    signed = jumps.get(bench_channel, jumps[worst])
    comparisons = [
        value("pedestal", "pedestal_mv", printed["pedestal_mv"].value, sizes[worst]),
        pick("pedestal", "pedestal_channel", bench_channel, worst,
             sizes, sizes[worst], "pedestal_mv"),
        value("pedestal", "pedestal_signed_mv", printed["pedestal_signed_mv"].value, signed),
    ]

    # The log prints no at= for a find at, so the time of after is checked
    # through gate and through the value of out there.
    steps = read_steps(log, ["gate", "before", "after"], len(CHANNELS))
    for channel, step in zip(CHANNELS, steps):
        comparisons += [
            value("pedestal", f"pedestal_gate[{channel}]", step["gate"].value, gates[channel],
                  "pedestal_gate_s"),
            value("pedestal", f"pedestal_before[{channel}]", step["before"].value, levels[channel][0],
                  "pedestal_out_v"),
            value("pedestal", f"pedestal_after[{channel}]", step["after"].value, levels[channel][1],
                  "pedestal_out_v"),
        ]
    return comparisons


# ----------------------------------------------------------------------------
# leakage
# ----------------------------------------------------------------------------

def leakage(folder, corner="tt"):
    log, path = locate(folder, "leakage", corner)
    names = ["leakage_na", "leakage_channel", "leakage_level_v", "leakage_signed_na"]
    printed = read_figures(log, names)
    blocks = read_blocks(path, [r"pin_level", r"pin_channel", r"out_level", r"pin_current"])

    # one row each, the pin at 0 V or at the supply and out on the other rail
    supply = max(float(block.column(0).max()) for block in blocks)
    if supply <= 0:
        raise CheckError(f"{path}: no row with the pin at the supply")
    currents = {}
    for block in blocks:
        if len(block) != 1:
            raise CheckError(f"{block.where()}: {len(block)} rows, one expected")
        level, channel, out, current = block.data[0]
        if level not in (0.0, supply):
            raise CheckError(f"{block.where(0)}: pin at {level:g} V, 0 or {supply:g} V expected")
        if abs(out - (supply - level)) > LEVEL_MATCH:
            raise CheckError(f"{block.where(0)}: out at {out:g} V with the pin at {level:g} V, "
                             f"not on the opposite rail")
        key = (block.constant(1), float(level))
        if key in currents:
            raise CheckError(f"{block.where(0)}: channel {key[0]} at {level:g} V repeats")
        currents[key] = float(current) * 1e9
    for channel in CHANNELS:
        for level in (0.0, supply):
            if (channel, level) not in currents:
                raise CheckError(f"{path}: no row for channel {channel} at {level:g} V")
    every_channel({key[0] for key in currents}, path)

    sizes = {key: abs(current) for key, current in currents.items()}
    keys = sorted(sizes)
    worst = keys[measures.greatest([sizes[key] for key in keys])]
    per_channel = {channel: max(sizes[(channel, level)] for level in (0.0, supply))
                   for channel in CHANNELS}

    bench_channel = channel_key(printed["leakage_channel"].value)
    bench_level = level_key(printed["leakage_level_v"].value, (0.0, supply))
    signed = currents.get((bench_channel, bench_level), currents[worst])
    return [
        value("leakage", "leakage_na", printed["leakage_na"].value, sizes[worst]),
        pick("leakage", "leakage_channel", bench_channel, worst[0],
             per_channel, sizes[worst], "leakage_na"),
        pick("leakage", "leakage_level_v", bench_level, worst[1],
             {key[1]: size for key, size in sizes.items() if key[0] == bench_channel},
             sizes[worst], "leakage_na"),
        value("leakage", "leakage_signed_na", printed["leakage_signed_na"].value, signed),
    ]


# ----------------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------------

def energy(folder, corner="tt"):
    log, path = locate(folder, "energy", corner)
    printed = read_figures(log, ["energy_pj", "energy_from", "energy_to"])
    select = r"v\(sel([0-7])\)"
    blocks = read_blocks(path, [r"time", r"v\(vdd\)", r"i\(vsupply\)", select, select,
                                r"old_channel", r"new_channel"])
    changes = by_key(blocks, lambda block: (block.constant(5), block.constant(6)),
                     "change from {} to {}")
    expected = [(channel, (channel + 1) % len(CHANNELS)) for channel in CHANNELS]
    for change in expected:
        if change not in changes:
            raise CheckError(f"{path}: no block for the change from {change[0]} to {change[1]}")
    for change, block in changes.items():
        if change not in expected:
            raise CheckError(f"{block.where()}: change from {change[0]} to {change[1]} is not one of the bench's")
    same_end(blocks)

    # energy of each change
    drawn = {}
    edges = {}
    for change, block in changes.items():
        header_channel(block, 3, select, change[0])
        header_channel(block, 4, select, change[1])
        time = ascending(block)
        supply = block.column(1)
        half = supply[0] / 2
        with within(block):
            falling = measures.crossing(time, block.column(3), half, "fall")
            rising = measures.crossing(time, block.column(4), half, "rise")
            edges[change] = (falling, rising)
            power = -supply * block.column(2)
            drawn[change] = 1e12 * measures.integral(time, power, falling - ENERGY_LEAD,
                                                     rising + ENERGY_TAIL)
    worst = expected[measures.greatest([drawn[change] for change in expected])]

    bench_from = channel_key(printed["energy_from"].value)
    bench_to = channel_key(printed["energy_to"].value)
    comparisons = [
        value("energy", "energy_pj", printed["energy_pj"].value, drawn[worst]),
        pick("energy", "energy_from", bench_from, worst[0],
             {change[0]: pj for change, pj in drawn.items()}, drawn[worst], "energy_pj"),
        pick("energy", "energy_to", bench_to, worst[1],
             {change[1]: pj for change, pj in drawn.items() if change[0] == bench_from},
             drawn[worst], "energy_pj"),
    ]

    # The window is held to the edges, because the energy of a window moved
    # by a fraction of a nanosecond stays inside the energy_pj tolerance.
    steps = read_steps(log, ["falling", "rising", "drawn"], len(expected), {"drawn": ["from", "to"]})
    for change, step in zip(expected, steps):
        falling, rising = edges[change]
        window = step["drawn"].trailer
        comparisons += [
            value("energy", f"energy_falling[{change[0]}]", step["falling"].value, falling, "energy_edge_s"),
            value("energy", f"energy_rising[{change[0]}]", step["rising"].value, rising, "energy_edge_s"),
            value("energy", f"energy_window_start[{change[0]}]", window["from"], falling - ENERGY_LEAD,
                  "energy_window_s"),
            value("energy", f"energy_window_stop[{change[0]}]", window["to"], rising + ENERGY_TAIL,
                  "energy_window_s"),
        ]
    return comparisons


# ----------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------

def mismatch(folder, summary):
    if not os.path.isdir(folder):
        raise CheckError(f"{folder}: no such folder")
    logs = sorted(glob.glob(os.path.join(glob.escape(folder), "share_*.log"))
                  + glob.glob(os.path.join(glob.escape(folder), "*", "share_*.log")))
    if not logs:
        raise CheckError(f"{folder}: no share_*.log in it or in a folder below it")
    samples = read_samples(logs, ["ron0_ohm", "ron7_ohm", "ron_delta_pct"])
    seeds = sorted(samples)
    lost = sorted(set(range(seeds[0], seeds[-1] + 1)) - set(seeds))
    if lost:
        raise CheckError(f"{folder}: the seeds run from {seeds[0]} to {seeds[-1]} without "
                         f"{', '.join(map(str, lost))}")
    table = read_summary(summary, "ron_delta_pct")

    # each sample
    comparisons = []
    deltas = []
    for seed in sorted(samples):
        figures = samples[seed]
        first, second = figures["ron0_ohm"].value, figures["ron7_ohm"].value
        try:
            delta = measures.delta_pct(first, second)
        except measures.MeasureError as error:
            raise CheckError(f"{figures['ron0_ohm'].where()}: {error}") from None
        deltas.append(delta)
        comparisons.append(value("mismatch", f"ron_delta_pct[{seed}]",
                                 figures["ron_delta_pct"].value, delta, "ron_delta_pct"))

    # over the samples
    try:
        spread = measures.sigma(deltas)
    except measures.MeasureError as error:
        raise CheckError(f"{folder}: {error}") from None
    comparisons += [
        value("mismatch", "sample_count", table["count"], len(deltas)),
        value("mismatch", "delta_mean_pct", table["mean"], float(numpy.mean(deltas))),
        value("mismatch", "delta_sigma_pct", table["sigma"], spread),
    ]
    return comparisons


RUNS = {
    "ron": ron,
    "bandwidth": bandwidth,
    "pedestal": pedestal,
    "leakage": leakage,
    "energy": energy,
}
