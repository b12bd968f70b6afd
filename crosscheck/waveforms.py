# ----------------------------------------------------------------------------
# waveforms.py    Readers of wrdata files and ngspice logs
# ----------------------------------------------------------------------------

import re

import numpy

NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
NUMERIC = str.maketrans("", "", "0123456789.eE+- \t")
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
TRAILER = re.compile(r"(?:\s+[a-z]+=\s*\S+)*\s*", re.IGNORECASE)
TRAILER_PAIR = re.compile(r"([a-z]+)=\s*(\S+)", re.IGNORECASE)
MARKER = re.compile(r"@sample\s+(\S+)\s*")
SUMMARY = ["figure", "count", "mean", "sigma", "least", "greatest"]


class CheckError(Exception):
    """Input that cannot be read or checked, named by file and line."""


def place(path, line=None):
    return f"{path}:{line}" if line else f"{path}"


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None


# ----------------------------------------------------------------------------
# wrdata blocks
# ----------------------------------------------------------------------------

class Block:
    """One wrdata block: its header line, the names and the rows below."""

    def __init__(self, path, line, names, rows):
        self.path = path
        self.line = line
        self.names = names
        self.data = numpy.array(rows, dtype=float)

    def __len__(self):
        return len(self.data)

    def column(self, index):
        return self.data[:, index]

    def where(self, row=None):
        if row is None:
            return place(self.path, self.line)
        return place(self.path, self.line + 1 + row)

    def constant(self, index, whole=True):
        """The value a column holds on every row, whole unless told."""
        values = self.column(index)
        label = self.names[index]
        if not numpy.all(values == values[0]):
            row = int(numpy.argmax(values != values[0]))
            raise CheckError(f"{self.where(row)}: {label} changes within the block")
        if not whole:
            return float(values[0])
        if values[0] != round(values[0]):
            raise CheckError(f"{self.where(0)}: {label} {values[0]:g} is not a whole number")
        return int(round(values[0]))


def read_blocks(path, header):
    """Blocks of a wrdata file whose header names match the patterns given.

    Each pattern must match its name whole. A line of numbers belongs to
    the block above it and must have one field for each name.
    """
    patterns = [re.compile(pattern) for pattern in header]
    blocks = []
    names = None
    rows = []
    start = 0

    def close():
        if names is not None:
            if not rows:
                raise CheckError(f"{place(path, start)}: block with no rows")
            block = Block(path, start, names, rows)
            finite = numpy.isfinite(block.data).all(axis=1)
            if not finite.all():
                raise CheckError(f"{block.where(int(numpy.argmin(finite)))}: value out of range")
            blocks.append(block)

    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            raise CheckError(f"{place(path, number)}: blank line")

        # row, the common case
        if not line.translate(NUMERIC):
            if names is None:
                raise CheckError(f"{place(path, number)}: numbers before the first header")
            if len(fields) != len(names):
                raise CheckError(f"{place(path, number)}: {len(fields)} fields under {len(names)} names")
            try:
                rows.append([float(field) for field in fields])
                continue
            except ValueError:
                pass
        numeric = [NUMBER.fullmatch(field) is not None for field in fields]

        # header
        if not any(numeric):
            close()
            if len(fields) != len(patterns) or not all(
                    pattern.fullmatch(field) for pattern, field in zip(patterns, fields)):
                raise CheckError(f"{place(path, number)}: unexpected header '{line.strip()}'")
            names = fields
            rows = []
            start = number
            continue

        field = fields[numeric.index(False)]
        raise CheckError(f"{place(path, number)}: '{field}' is not a number")

    close()
    if not blocks:
        raise CheckError(f"{path}: no data")
    return blocks


def ascending(block, index=0):
    """Fail unless the scale column never steps back."""
    scale = block.column(index)
    steps = numpy.diff(scale)
    if numpy.any(steps < 0):
        row = int(numpy.argmax(steps < 0)) + 1
        raise CheckError(f"{block.where(row)}: {block.names[index]} steps back")
    return scale


# ----------------------------------------------------------------------------
# Figures printed in a log
# ----------------------------------------------------------------------------

class Figure:
    def __init__(self, name, value, path, line, rest=""):
        self.name = name
        self.value = value
        self.path = path
        self.line = line
        self.rest = rest.strip()
        self.trailer = {}

    def where(self):
        return place(self.path, self.line)


def parse_figure(path, number, line, names):
    """The figure a line prints when it names one of those asked for."""
    match = FIGURE.fullmatch(line)
    lead = line.split("=")[0].split()
    if not lead or lead[0] not in names:
        return None
    if match is None or match.group(1) != lead[0]:
        raise CheckError(f"{place(path, number)}: unparsed figure line '{line.strip()}'")
    name, value, rest = match.groups()
    if NUMBER.fullmatch(value) is None:
        raise CheckError(f"{place(path, number)}: figure {name} is not a number: '{value}'")
    if TRAILER.fullmatch(rest) is None:
        raise CheckError(f"{place(path, number)}: figure {name} is followed by '{rest.strip()}'")
    number_value = float(value)
    if not numpy.isfinite(number_value):
        raise CheckError(f"{place(path, number)}: figure {name} is out of range: '{value}'")
    return Figure(name, number_value, path, number, rest)


def single(found, name, where):
    if name not in found:
        raise CheckError(f"{where}: figure {name} is missing")
    if len(found[name]) > 1:
        lines = ", ".join(str(figure.line) for figure in found[name])
        raise CheckError(f"{where}: figure {name} is printed {len(found[name])} times (lines {lines})")
    return found[name][0]


def read_figures(path, names):
    """Each named figure of a log, printed exactly once."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        figure = parse_figure(path, number, line, names)
        if figure is not None:
            found.setdefault(figure.name, []).append(figure)
    return {name: single(found, name, path) for name in names}


def read_steps(path, names, count, trailers=None):
    """Figures printed once in each of count steps, the names in turn.

    trailers maps a name to the keys that must follow its value, in order,
    as from= and to= follow an integral of meas. Every other name must stand
    alone. The trailer values are kept in each figure's trailer.
    """
    trailers = trailers or {}
    printed = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        figure = parse_figure(path, number, line, names)
        if figure is not None:
            printed.append(figure)

    # count of each name
    for name in names:
        lines = [str(figure.line) for figure in printed if figure.name == name]
        if not lines:
            raise CheckError(f"{path}: figure {name} is missing")
        if len(lines) != count:
            times = "once" if len(lines) == 1 else f"{len(lines)} times"
            raise CheckError(f"{path}: figure {name} is printed {times}, {count} expected "
                             f"(lines {', '.join(lines)})")

    # order and trailers
    steps = []
    for index, figure in enumerate(printed):
        expected = names[index % len(names)]
        if figure.name != expected:
            raise CheckError(f"{figure.where()}: figure {figure.name} in place of {expected} "
                             f"of step {index // len(names) + 1}")
        pairs = TRAILER_PAIR.findall(figure.rest)
        keys = trailers.get(figure.name, [])
        if [key.lower() for key, _ in pairs] != keys:
            wanted = " and ".join(f"{key}=" for key in keys) or "nothing"
            if not figure.rest:
                raise CheckError(f"{figure.where()}: figure {figure.name} is not followed by {wanted}")
            raise CheckError(f"{figure.where()}: figure {figure.name} is followed by "
                             f"'{figure.rest}', {wanted} expected")
        for key, text in pairs:
            if NUMBER.fullmatch(text) is None or not numpy.isfinite(float(text)):
                raise CheckError(f"{figure.where()}: {key.lower()}= of figure {figure.name} "
                                 f"is not a number: '{text}'")
            figure.trailer[key.lower()] = float(text)
        if index % len(names) == 0:
            steps.append({})
        steps[-1][figure.name] = figure
    return steps


def read_samples(paths, names):
    """Seed -> figures of the sample logs of a Monte Carlo run.

    A sample starts at its line "@sample K" and holds each named figure
    exactly once. A seed may appear in one sample only, over every log.
    """
    samples = {}
    if not paths:
        raise CheckError("no sample logs")
    for path in paths:
        seed = None
        start = 0
        found = None

        def close():
            if seed is not None:
                where = f"{place(path, start)} (sample {seed})"
                samples[seed] = {name: single(found, name, where) for name in names}

        for number, line in enumerate(read_text(path).splitlines(), 1):
            marker = MARKER.fullmatch(line)
            if marker:
                close()
                text = marker.group(1)
                if not re.fullmatch(r"[0-9]+", text):
                    raise CheckError(f"{place(path, number)}: sample marker '{text}' is not a whole number")
                seed = int(text)
                if seed in samples:
                    raise CheckError(f"{place(path, number)}: sample {seed} is given twice")
                start = number
                found = {}
                continue
            figure = parse_figure(path, number, line, names)
            if figure is None:
                continue
            if seed is None:
                raise CheckError(f"{place(path, number)}: figure {figure.name} before the first sample")
            found.setdefault(figure.name, []).append(figure)
        close()
    if not samples:
        raise CheckError(f"{', '.join(str(path) for path in paths)}: no samples")
    return samples


# ----------------------------------------------------------------------------
# Monte Carlo summary
# ----------------------------------------------------------------------------

def read_summary(path, figure):
    """Count, mean, sigma, least and greatest of one figure of the tool's table."""
    lines = read_text(path).splitlines()
    heads = [number for number, line in enumerate(lines, 1) if line.split() == SUMMARY]
    if len(heads) != 1:
        raise CheckError(f"{path}: {len(heads)} summary tables, one expected")

    rows = []
    for number in range(heads[0] + 1, len(lines) + 1):
        fields = lines[number - 1].split()
        if len(fields) != len(SUMMARY) or not all(NUMBER.fullmatch(field) for field in fields[1:]):
            break
        if fields[0] == figure:
            rows.append((number, fields))
    if len(rows) != 1:
        raise CheckError(f"{place(path, heads[0])}: figure {figure} has {len(rows)} rows, one expected")

    number, fields = rows[0]
    values = [float(field) for field in fields[1:]]
    if not all(numpy.isfinite(values)) or values[0] != round(values[0]):
        raise CheckError(f"{place(path, number)}: unreadable row '{lines[number - 1].strip()}'")
    entry = dict(zip(SUMMARY[1:], values))
    entry["count"] = int(entry["count"])
    entry["line"] = number
    return entry
