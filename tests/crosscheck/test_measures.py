# ----------------------------------------------------------------------------
# test_measures.py    Crossings, integrals, statistics and worst picks
# ----------------------------------------------------------------------------

import statistics

import numpy
import pytest

from crosscheck import measures
from crosscheck.measures import MeasureError

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# rises through 1 at 1.5, falls through it at 3.25, rises again at 5.5
SCALE = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
WAVE = [0.0, 0.0, 2.0, 2.0, 0.0, 0.0, 2.0]


def test_crossing_fall_is_interpolated():
    assert measures.crossing(SCALE, WAVE, 1.5, "fall") == pytest.approx(3.25)


def test_crossing_rise_is_first_rise():
    assert measures.crossing(SCALE, WAVE, 1.0, "rise") == pytest.approx(1.5)


def test_crossing_fall_skips_earlier_rise():
    assert measures.crossing(SCALE, WAVE, 1.0, "fall") == pytest.approx(3.5)


def test_crossing_first_of_two_falls_either_order():
    scale = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    early_deep = [2.0, 0.0, 2.0, 2.0, 1.0, 2.0]
    late_deep = [2.0, 1.0, 2.0, 2.0, 0.0, 2.0]
    assert measures.crossing(scale, early_deep, 1.5, "fall") == pytest.approx(0.25)
    assert measures.crossing(scale, late_deep, 1.5, "fall") == pytest.approx(0.5)


def test_crossing_on_a_point_counts_once():
    assert measures.crossing([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 1.0, "fall") == 1.0


def test_crossing_missing_fails():
    with pytest.raises(MeasureError):
        measures.crossing(SCALE, WAVE, 3.0, "rise")


def test_crossing_unknown_edge_fails():
    with pytest.raises(ValueError):
        measures.crossing(SCALE, WAVE, 1.0, "either")


# ----------------------------------------------------------------------------
# Values, steps and integrals
# ----------------------------------------------------------------------------

def test_value_at_interpolates():
    assert measures.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)


def test_value_at_outside_fails():
    with pytest.raises(MeasureError):
        measures.value_at([0.0, 2.0], [1.0, 3.0], 2.5)


def test_step_keeps_sign():
    scale = [0.0, 1.0, 2.0]
    assert measures.step(scale, [1.0, 1.0, 0.5], 0.5, 2.0) == pytest.approx(-0.5)
    assert measures.step(scale, [0.5, 0.5, 1.0], 0.5, 2.0) == pytest.approx(0.5)


def test_integral_of_ramp_with_interpolated_ends():
    scale = numpy.linspace(0.0, 10.0, 11)
    assert measures.integral(scale, scale, 1.25, 8.5) == pytest.approx((8.5 ** 2 - 1.25 ** 2) / 2)


def test_integral_window_on_points():
    scale = numpy.linspace(0.0, 4.0, 5)
    assert measures.integral(scale, numpy.ones(5), 1.0, 3.0) == pytest.approx(2.0)


def test_integral_of_pulse_is_trapezoids():
    scale = [0.0, 1.0, 2.0, 3.0]
    assert measures.integral(scale, [0.0, 0.0, 4.0, 0.0], 0.0, 3.0) == pytest.approx(4.0)


def test_integral_outside_scale_fails():
    with pytest.raises(MeasureError):
        measures.integral([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_integral_empty_window_fails():
    with pytest.raises(MeasureError):
        measures.integral([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)


def test_edge_start_finds_first_moved_point():
    assert measures.edge_start([1.8, 1.8, 1.8, 1.0, 0.0]) == 3


def test_edge_start_flat_fails():
    with pytest.raises(MeasureError):
        measures.edge_start([1.8, 1.8, 1.8])


def test_gain_db_is_relative_to_first_point():
    gain = measures.gain_db(numpy.array([2.0, 0.0, 1.0]), numpy.array([0.0, 1.0, 0.0]))
    assert gain == pytest.approx([0.0, -6.0206, -6.0206], abs=1e-4)


def test_gain_db_zero_magnitude_fails():
    with pytest.raises(MeasureError):
        measures.gain_db(numpy.array([1.0, 0.0]), numpy.array([0.0, 0.0]))


# ----------------------------------------------------------------------------
# Device figures and statistics
# ----------------------------------------------------------------------------

def test_ron_from_current():
    assert measures.ron([2e-5]) == pytest.approx([50.0])


@pytest.mark.parametrize("current", [0.0, -1e-5])
def test_ron_without_positive_current_fails(current):
    with pytest.raises(MeasureError):
        measures.ron([1e-5, current])


def test_delta_pct_sign():
    assert measures.delta_pct(55.0, 54.0) == pytest.approx(100 / 54.5)
    assert measures.delta_pct(54.0, 55.0) == pytest.approx(-100 / 54.5)


def test_sigma_uses_n_minus_1():
    values = [1.0, 2.0, 4.0, 7.0]
    assert measures.sigma(values) == pytest.approx(statistics.stdev(values))
    assert measures.sigma(values) != pytest.approx(statistics.pstdev(values))


def test_sigma_of_one_value_fails():
    with pytest.raises(MeasureError):
        measures.sigma([1.0])


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0),
                                           ([1.0, 2.0, 3.0], 2), ([2.0, 3.0, 3.0], 1)])
def test_greatest_either_order(values, index):
    assert measures.greatest(values) == index


@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 1), ([1.0, 3.0, 2.0], 0),
                                           ([3.0, 2.0, 1.0], 2), ([2.0, 1.0, 1.0], 1)])
def test_least_either_order(values, index):
    assert measures.least(values) == index


def test_pick_from_nothing_fails():
    with pytest.raises(MeasureError):
        measures.greatest([])
    with pytest.raises(MeasureError):
        measures.least([])


def test_relative_difference():
    assert measures.relative(1.1, 1.0) == pytest.approx(0.1)
    assert measures.relative(0.0, 0.0) == 0.0
    assert measures.relative(1.0, 0.0) == float("inf")
