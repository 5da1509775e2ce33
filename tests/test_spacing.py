import numpy as np
import pytest

from touqgen import spacing
from touqgen.measure import MeasurementError, PhaseOrderError

PERIOD = 1 / 600e6
PS = 1e-12
VDD = 1.2


def phases(shifts_ps, cycles=4, start=2e-9):
    """Rising edges of clk_0 to clk_270, phase k at k/4 of a period plus shifts_ps[k]."""
    begin = start + PERIOD * np.arange(cycles)
    return [begin + k * PERIOD / 4 + shift * PS for k, shift in enumerate(shifts_ps)]


# TRIAL LOG

LOG = """\
meas noise
SPACING_TRIAL 0 145 0.000367525 1.40417E-08
SPACING_TRIAL 1 127 1.19998 2.07084E-08
edge_ref            =  1.502283e-08
SPACING_TRIAL 2 128 1.19985 2.73751E-08
SPACING_TRIAL 3 129 0.000468435 3.40418E-08
"""


def test_trials_are_read_with_code_level_and_end():
    found = spacing.parse_trials(LOG)
    assert found[0] == (0, 145, pytest.approx(0.000367525), pytest.approx(14.0417e-9))
    assert [fine for _, fine, _, _ in found] == [145, 127, 128, 129]


def test_log_without_trials_fails():
    with pytest.raises(MeasurementError):
        spacing.parse_trials("ngspice ran\nedge_ref = 1e-9\n")


def test_fractional_code_fails():
    with pytest.raises(MeasurementError):
        spacing.parse_trials("SPACING_TRIAL 0 145.5 1.2 1e-8\n")


def test_decisions_read_against_half_supply():
    trials = spacing.decide(spacing.parse_trials(LOG), VDD)
    assert [trial.up for trial in trials] == [False, True, True, False]
    assert trials[2].end == pytest.approx(27.3751e-9)


def test_level_near_mid_rail_is_no_decision():
    with pytest.raises(MeasurementError):
        spacing.decide([(0, 10, 0.55, 1e-8)], VDD)
    with pytest.raises(MeasurementError):
        spacing.decide([(0, 10, 1.9, 1e-8)], VDD)


# BRACKET

def trial(fine, up):
    return spacing.Trial(0, fine, up, 0.0)


def test_bracket_is_highest_short_and_lowest_long():
    trials = [trial(145, False), trial(127, True), trial(128, True), trial(129, False)]
    assert spacing.bracket(trials) == (128, 129)
    assert spacing.bracket(list(reversed(trials))) == (128, 129)


def test_contradicting_decisions_fail():
    with pytest.raises(MeasurementError):
        spacing.bracket([trial(130, True), trial(129, False)])


def test_one_sided_search_fails():
    with pytest.raises(MeasurementError):
        spacing.bracket([trial(10, True), trial(11, True)])
    with pytest.raises(MeasurementError):
        spacing.bracket([trial(10, False)])


def test_gap_between_codes_fails():
    with pytest.raises(MeasurementError):
        spacing.bracket([trial(127, True), trial(129, False)])


# EDGES

def test_window_keeps_start_and_drops_stop():
    assert list(spacing.window([1.0, 2.0, 3.0, 4.0], 2.0, 4.0)) == [2.0, 3.0]


def test_paired_mean_averages_partners_and_drops_orphans():
    first = np.array([1.0, 2.0, 3.0]) * 1e-9
    second = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9 + 2 * PS
    mean = spacing.paired_mean(first, second, 0.2e-9)
    assert mean == pytest.approx(first + 1 * PS, abs=1e-6 * PS)
    assert spacing.paired_mean(second, first, 0.2e-9) == pytest.approx(first + 1 * PS, abs=1e-6 * PS)


def test_paired_mean_without_partners_fails():
    with pytest.raises(MeasurementError):
        spacing.paired_mean([1e-9, 2e-9], [1.5e-9, 2.5e-9], 0.1e-9)
    with pytest.raises(MeasurementError):
        spacing.paired_mean([], [1e-9], 0.1e-9)


def test_line_offset_has_the_sign_of_a_long_line():
    tap0 = 1e-9 + PERIOD * np.arange(6)
    assert spacing.line_offset_ps(tap0, tap0[:-1] + PERIOD + 2 * PS) == pytest.approx(2.0, abs=1e-6)
    assert spacing.line_offset_ps(tap0, tap0[:-1] + PERIOD - 3 * PS) == pytest.approx(-3.0, abs=1e-6)


# FIGURES

def test_figures_at_the_balance_between_two_codes():
    # clk_270 sits 2 ps early at the short code and on time at the long one, so -1 ps at the
    # balance, and the 180 to 270 gap is the worst at -4 ps.
    low = phases([0, 1, 3, -2])
    high = phases([0, 1, 3, 0])
    result = spacing.figures(low, high, -0.5, 0.7, PERIOD)

    assert result["worst_gap_index"] == 2
    assert result["worst_gap_ps"] == pytest.approx(-4.0, abs=1e-6)
    assert result["error_deg"] == pytest.approx(4.0 * PS / PERIOD * 360, rel=1e-6)
    assert result["detector_offset_ps"] == pytest.approx(0.1)
    assert result["gaps_ps"] == pytest.approx([1.0, 2.0, -4.0, 1.0], abs=1e-6)


def test_worst_gap_found_in_either_order():
    early = spacing.figures(phases([0, -3, -1.5, -0.5]), phases([0, -3, -1.5, -0.5]), 0, 0, PERIOD)
    late = spacing.figures(phases([0, 0.5, 1.5, 3]), phases([0, 0.5, 1.5, 3]), 0, 0, PERIOD)
    assert (early["worst_gap_index"], early["worst_gap_ps"]) == (0, pytest.approx(-3.0, abs=1e-6))
    assert (late["worst_gap_index"], late["worst_gap_ps"]) == (3, pytest.approx(-3.0, abs=1e-6))


def test_swapped_quadrature_fails():
    swapped = phases([0, 0, 0, 0])
    swapped[1], swapped[3] = swapped[3], swapped[1]
    with pytest.raises(PhaseOrderError):
        spacing.figures(swapped, swapped, 0, 0, PERIOD)


def test_missing_phase_fails():
    with pytest.raises(MeasurementError):
        spacing.figures(phases([0, 0, 0, 0])[:3], phases([0, 0, 0, 0]), 0, 0, PERIOD)
