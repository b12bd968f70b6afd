# ----------------------------------------------------------------------------
# tolerances.py    Allowed difference of each recomputed figure
# ----------------------------------------------------------------------------

from collections import namedtuple

# A figure passes when |measured - recomputed| is at most the relative
# tolerance times |recomputed|, or the floor (in the figure's own unit) where
# that is larger. The channel and level of a worst pick are held to the
# tolerance of the figure picked. Times printed for every channel or change
# are held to 1 ps, well inside a time step. An edge taken from the wrong
# column or crossing then fails even where the main figure hardly moves.
Tolerance = namedtuple("Tolerance", "relative floor reason")

TOLERANCES = {
    # ron
    "ron_max_ohm":        Tolerance(1e-5, 0.0,   "same rows, 9-digit columns against a 7-digit print"),
    "ron_mid_ohm":        Tolerance(1e-4, 0.0,   "the bench's own operating point against the sweep row at 0.9 V"),

    # bandwidth
    "f3db_mhz":           Tolerance(1e-4, 0.0,   "same linear interpolation in frequency as meas, a sweep step is 12 %"),

    # pedestal
    "pedestal_mv":        Tolerance(1e-4, 2e-4,  "meas keeps before and after to 7 digits, 0.05 uV each at 0.9 V"),
    "pedestal_signed_mv": Tolerance(1e-4, 2e-4,  "as pedestal_mv, compared with its sign"),
    "pedestal_gate_s":    Tolerance(0.0,  1e-12, "meas when interpolates the same points, a tenth of the 10 ps step"),
    "pedestal_out_v":     Tolerance(2e-7, 0.0,   "printed to 7 digits, 0.05 uV at 0.9 V"),

    # leakage
    "leakage_na":         Tolerance(2e-5, 0.0,   "same operating point, printed to 7 digits"),
    "leakage_signed_na":  Tolerance(2e-5, 0.0,   "printed to 6 digits when negative, compared with its sign"),

    # energy
    "energy_pj":          Tolerance(5e-3, 0.0,   "meas integ takes Simpson's rules on even steps, 1.8e-3 above trapezoids at tt"),
    "energy_edge_s":      Tolerance(0.0,  1e-12, "meas when interpolates the same points, a twentieth of the 20 ps step"),
    "energy_window_s":    Tolerance(0.0,  1e-12, "from= and to= are printed to 6 digits, 0.05 ps at 23 ns"),

    # mismatch
    "ron_delta_pct":      Tolerance(1e-4, 1e-4,  "each Ron printed to 7 digits moves the difference by up to 2e-5 %"),
    "delta_mean_pct":     Tolerance(1e-4, 1e-4,  "mean of the per-sample differences, as ron_delta_pct"),
    "delta_sigma_pct":    Tolerance(1e-4, 0.0,   "printed to 6 digits, while n in place of n - 1 gives 1.3 % at 40 samples"),
    "sample_count":       Tolerance(0.0,  0.0,   "whole number"),
}


def bound(figure, reference):
    """Largest difference allowed for a figure whose recomputed value is given."""
    tolerance = TOLERANCES[figure]
    return max(tolerance.relative * abs(reference), tolerance.floor)
