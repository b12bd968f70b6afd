# ----------------------------------------------------------------------------
# measures.py    Figures recomputed from written waveforms
# ----------------------------------------------------------------------------

import numpy


class MeasureError(ValueError):
    """A figure that the waveform does not define."""


# ----------------------------------------------------------------------------
# Crossings and values
# ----------------------------------------------------------------------------

def crossing(scale, values, level, edge):
    """Scale of the first crossing of level in the sense given, interpolated.

    A fall leaves a point above the level for one at or below it, and a
    rise leaves a point below the level for one at or above it.
    """
    scale = numpy.asarray(scale, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if edge == "fall":
        found = (values[:-1] > level) & (values[1:] <= level)
    elif edge == "rise":
        found = (values[:-1] < level) & (values[1:] >= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not '{edge}'")
    if not numpy.any(found):
        raise MeasureError(f"no {edge} through {level:g}")
    index = int(numpy.argmax(found))
    before, after = values[index], values[index + 1]
    start, stop = scale[index], scale[index + 1]
    return float(start + (level - before) * (stop - start) / (after - before))


def value_at(scale, values, point):
    """Value at a point of the scale, interpolated between its neighbours."""
    scale = numpy.asarray(scale, dtype=float)
    if len(scale) < 2 or point < scale[0] or point > scale[-1]:
        raise MeasureError(f"{point:g} lies outside the scale")
    return float(numpy.interp(point, scale, values))


def integral(scale, values, start, stop):
    """Trapezoid integral from start to stop, with both ends interpolated.

    meas integ takes Simpson's rules over runs of equal steps instead, which
    moves the energy of a select change by about 0.2 %.
    """
    scale = numpy.asarray(scale, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if stop <= start:
        raise MeasureError(f"empty window from {start:g} to {stop:g}")
    inside = (scale > start) & (scale < stop)
    points = numpy.concatenate(([start], scale[inside], [stop]))
    heights = numpy.concatenate(([value_at(scale, values, start)], values[inside],
                                 [value_at(scale, values, stop)]))
    return float(numpy.sum(numpy.diff(points) * (heights[1:] + heights[:-1]) / 2))


def step(scale, values, before, after):
    """Change of the values from one point of the scale to a later one."""
    return value_at(scale, values, after) - value_at(scale, values, before)


def edge_start(values):
    """Index of the first point that leaves the level of the first one."""
    values = numpy.asarray(values, dtype=float)
    moved = numpy.abs(values - values[0]) > 1e-9 * max(1.0, abs(values[0]))
    if not numpy.any(moved):
        raise MeasureError("the values never leave their first level")
    return int(numpy.argmax(moved))


def gain_db(real, imaginary):
    """Gain in dB against the first point."""
    magnitude = numpy.hypot(real, imaginary)
    if numpy.any(magnitude <= 0):
        raise MeasureError("zero magnitude")
    decibels = 20 * numpy.log10(magnitude)
    return decibels - decibels[0]


# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

def ron(current, drop=1e-3):
    """On-resistance from the current that a fixed drop drives."""
    current = numpy.asarray(current, dtype=float)
    if numpy.any(current <= 0):
        raise MeasureError("current into out is not positive")
    return drop / current


def delta_pct(first, second):
    """Difference of two values in percent of their mean."""
    middle = (first + second) / 2
    if middle == 0:
        raise MeasureError("mean of zero")
    return 100 * (first - second) / middle


def sigma(values):
    """Sample standard deviation, with n - 1."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values, at least 2 needed")
    return float(numpy.std(values, ddof=1))


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

def greatest(values):
    """Index of the greatest value, the first of equal ones."""
    if len(values) == 0:
        raise MeasureError("nothing to pick from")
    return int(numpy.argmax(values))


def least(values):
    """Index of the least value, the first of equal ones."""
    if len(values) == 0:
        raise MeasureError("nothing to pick from")
    return int(numpy.argmin(values))


def relative(measured, reference):
    """Relative difference of measured to reference."""
    if reference == 0:
        return 0.0 if measured == 0 else float("inf")
    return abs(measured - reference) / abs(reference)
