import numpy as np
import pytest

from touqgen import loop_step
from touqgen.measure import MeasurementError

PERIOD = 1e-6 / 600


# CYCLE ERRORS
def test_cycle_errors_average_the_edges_after_the_skip():
    starts = np.array([0.0, 4, 8]) * PERIOD
    times = (np.arange(8) + 0.1) * PERIOD
    errors = np.array([50.0, 40, 3, 5, 60, 70, -1, -3]) * 1e-12
    means = loop_step.cycle_errors(starts, times, errors, PERIOD, skip=1.25)
    assert means * 1e12 == pytest.approx([4.0, -2.0])


def test_cycle_errors_keep_the_sign():
    starts = np.array([0.0, 4]) * PERIOD
    times = (np.arange(4) + 0.1) * PERIOD
    errors = np.array([9.0, -6, -2, -4]) * 1e-12
    assert loop_step.cycle_errors(starts, times, errors, PERIOD, skip=1)[0] * 1e12 == pytest.approx(-4.0)


def test_cycle_errors_refuse_an_empty_cycle_or_garbled_input():
    starts = np.array([0.0, 4, 8]) * PERIOD
    times = (np.arange(4) + 0.1) * PERIOD
    with pytest.raises(MeasurementError):
        loop_step.cycle_errors(starts, times, np.ones(4), PERIOD)
    with pytest.raises(MeasurementError):
        loop_step.cycle_errors(starts[::-1], times, np.ones(4), PERIOD)
    with pytest.raises(MeasurementError):
        loop_step.cycle_errors(starts, times, np.array([1.0, np.nan, 1, 1]), PERIOD)
    with pytest.raises(MeasurementError):
        loop_step.cycle_errors(starts, times, np.ones(3), PERIOD)


# MODEL ERROR
SIMULATED = np.array([10.0, 8, 6, 4, 2, 0, -2, -1, 1, 0])


def test_model_error_of_a_close_model():
    modelled = np.array([10.0, 9, 7, 5, 3, 1, -1, -2, 0, 1])
    figure, last = loop_step.model_error_pct(SIMULATED, modelled)
    assert last == 6
    assert figure == pytest.approx(10.0)


def test_model_error_catches_a_factor_of_two():
    figure, _ = loop_step.model_error_pct(SIMULATED, 2 * SIMULATED)
    assert figure == pytest.approx(100.0)
    figure, _ = loop_step.model_error_pct(2 * SIMULATED, SIMULATED)
    assert figure == pytest.approx(50.0)


def test_model_error_takes_the_worst_cycle_in_either_place():
    early = SIMULATED.copy()
    early[1] += 3
    late = SIMULATED.copy()
    late[4] += 3
    late[5] = 1  # the model now crosses one cycle later
    assert loop_step.model_error_pct(SIMULATED, early)[0] == pytest.approx(30.0)
    figure, last = loop_step.model_error_pct(SIMULATED, late)
    assert figure == pytest.approx(30.0) and last == 6


def test_model_error_window_ends_at_the_later_crossing_in_both_orders():
    slow = np.array([10.0, 9, 8, 7, 6, 5, 4, 3, 2, 1, -1, 0])
    fast = np.array([10.0, 6, 2, -2, -1, 1, 0, 1, -1, 0, 1, 0])
    figure, last = loop_step.model_error_pct(slow, fast)
    assert last == 10 and figure == pytest.approx(90.0)
    figure, last = loop_step.model_error_pct(fast, slow)
    assert last == 10 and figure == pytest.approx(90.0)


def test_model_error_of_a_short_step_is_negative_alike():
    figure, _ = loop_step.model_error_pct(-SIMULATED, -SIMULATED * 1.1)
    assert figure == pytest.approx(10.0)


def test_model_error_refuses_what_it_cannot_compare():
    with pytest.raises(MeasurementError):
        loop_step.model_error_pct(SIMULATED, -SIMULATED)
    with pytest.raises(MeasurementError):
        loop_step.model_error_pct(SIMULATED, np.full(10, 5.0))
    with pytest.raises(MeasurementError):
        loop_step.model_error_pct(SIMULATED, SIMULATED[:4])
    with pytest.raises(MeasurementError):
        loop_step.model_error_pct(np.r_[SIMULATED[:3], np.nan], SIMULATED)
    with pytest.raises(MeasurementError):
        loop_step.model_error_pct(np.zeros(5), SIMULATED)


# PRESET SEARCH
def test_lock_code_low_in_the_fine_range_is_accepted_at_coarse_zero():
    assert loop_step.next_trial(0, 17.3, 0, 48, 80) == (True, 0, 17)
    assert loop_step.next_trial(31, 250.4, 207, 255, 80) == (True, 31, 250)


def test_lock_code_beyond_the_range_moves_the_coarse_code():
    assert loop_step.next_trial(5, -20.0, 0, 48, 80) == (False, 4, 60)
    assert loop_step.next_trial(5, 270.0, 207, 255, 80) == (False, 6, 190)


def test_lock_code_far_from_the_pair_moves_the_pair():
    assert loop_step.next_trial(5, 120.0, 0, 48, 80) == (False, 5, 120)


def test_lock_code_never_steps_off_the_coarse_range():
    with pytest.raises(MeasurementError):
        loop_step.next_trial(0, -3.0, 0, 48, 80)
    with pytest.raises(MeasurementError):
        loop_step.next_trial(31, 258.0, 207, 255, 80)
    with pytest.raises(MeasurementError):
        loop_step.next_trial(4, float("nan"), 0, 48, 80)


def test_preset_goes_short_unless_the_range_ends():
    assert loop_step.preset_fine(17) == 3
    assert loop_step.preset_fine(250) == 236
    assert loop_step.preset_fine(14) == 0
    assert loop_step.preset_fine(13) == 27
    with pytest.raises(MeasurementError):
        loop_step.preset_fine(256)


# REFERENCE CYCLES
def test_divider_counts_four_edges_a_cycle_and_catches_a_slip():
    tap0 = np.arange(20) * PERIOD + 0.1 * PERIOD
    starts = np.array([0, 4, 8, 12, 16]) * PERIOD
    assert list(loop_step.divider_counts(tap0, starts)) == [4, 4, 4, 4]
    assert list(loop_step.divider_counts(tap0, np.array([0, 4, 9, 12]) * PERIOD)) == [4, 5, 3]
    with pytest.raises(MeasurementError):
        loop_step.divider_counts(tap0, starts[::-1])


def test_corrections_of_the_right_sign():
    # a transistor reference run: stale decisions lift the code for two cycles, then it follows the error
    step = 1.01e-12
    error = np.array([-1.3, 2.2, 3.9, 5.0, 5.0, 4.3, 3.1, 2.0, 0.2, -1.0]) * 1e-12
    fine = np.array([171, 172, 173, 174, 173, 172, 171, 170, 169, 168, 167, 166])
    assert loop_step.corrections(error, fine, step) == (8, 0)


def test_corrections_one_cycle_early_or_late_are_wrong():
    step = 1e-12
    error = np.array([-5, 4, -3]) * step
    assert loop_step.corrections(error, np.array([50, 50, 50, 51, 50, 51]), step) == (3, 0)
    assert loop_step.corrections(error, np.array([50, 50, 51, 50, 51, 51]), step) == (3, 3)
    assert loop_step.corrections(error, np.array([50, 50, 50, 50, 51, 50]), step) == (3, 3)


def test_corrections_of_the_wrong_sign_are_counted_in_both_directions():
    step = 1e-12
    error = np.array([5, -5]) * step
    assert loop_step.corrections(error, np.array([10, 10, 10, 11, 12]), step) == (2, 1)
    assert loop_step.corrections(-error, np.array([10, 10, 10, 11, 12]), step) == (2, 1)


def test_corrections_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        loop_step.corrections(np.array([1.0]), np.array([1, 2, 3]), 1e-12)
    with pytest.raises(MeasurementError):
        loop_step.corrections(np.array([1.0, np.nan]), np.array([1, 2, 3, 4, 5]), 1e-12)
    with pytest.raises(MeasurementError):
        loop_step.corrections(np.array([1.0]), np.array([1, 2, 3, 4]), 0)


def test_table_codes_interpolate_between_coarse_codes():
    # 1000 ps + 50 ps a coarse code + 0.5 ps a fine code, tabled at coarse 0, 8, 16, 24 and 31
    table = [(c, f, 1000 + 50 * c + 0.5 * f) for c in (0, 8, 16, 24, 31) for f in (0, 255)] + [(16, 64, 1832.0)]
    assert loop_step.table_codes(table, 1650.0) == (12, 100)
    assert loop_step.table_codes(table, 2637.5) == (31, 175)


def test_table_codes_refuse_an_unreachable_delay_or_a_thin_table():
    table = [(c, f, 1000 + 50 * c + 0.5 * f) for c in (0, 31) for f in (0, 255)]
    with pytest.raises(MeasurementError):
        loop_step.table_codes(table, 900.0)
    with pytest.raises(MeasurementError):
        loop_step.table_codes([(0, 0, 1000.0), (0, 255, 1100.0)], 1050.0)
