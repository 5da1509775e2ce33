import numpy as np
import pytest

from touqgen import model
from touqgen.model import IN_RANGE, LONG, SHORT, Line, LoopParameters

# Line of 1000 ps at codes 0, 50 ps a coarse step and 0.5 ps a fine step, so N = 100. At 450 MHz
# (2222.2 ps) the coarse search ends at 23 with the fine code at 144.4.
KNOWN_LINE = LoopParameters(line=Line(1000.0, 50.0, 0.5))


# LINE FIT

def test_line_fit_recovers_steps():
    coarse, fine = np.meshgrid(np.arange(0, 32, 5), np.arange(0, 256, 51))
    delay = 1234.0 + 61.5 * coarse + 0.85 * fine + 0.01 * np.sin(coarse + fine)
    line = Line.fit(coarse.ravel(), fine.ravel(), delay.ravel())
    assert line.offset_ps == pytest.approx(1234.0, abs=0.05)
    assert line.coarse_step_ps == pytest.approx(61.5, abs=0.01)
    assert line.fine_step_ps == pytest.approx(0.85, abs=0.001)


@pytest.mark.parametrize("coarse, fine, delay", [
    ([0, 0, 0], [0, 10, 20], [1000, 1005, 1010]),
    ([0, 1, 2], [0, 10, 20], [1000, 990, 980]),
    ([0, 1, 2], [0, 10, 20], [1000, np.nan, 1010]),
])
def test_line_fit_rejects_bad_table(coarse, fine, delay):
    with pytest.raises(model.ModelError):
        Line.fit(coarse, fine, delay)


def test_code_table_file(tmp_path):
    path = tmp_path / "code_table.csv"
    path.write_text("coarse,fine,delay_ps\n0,0,1000\n0,255,1127.5\n31,0,2550\n31,255,2677.5\n")
    line = Line.fit(*model.read_code_table(path))
    assert line.coarse_step_ps == pytest.approx(50.0)
    assert line.fine_step_ps == pytest.approx(0.5)

    path.write_text("coarse,fine,delay\n0,0,1000\n")
    with pytest.raises(model.ModelError):
        model.read_code_table(path)


# RANGE DECODE

def test_range_decode_bounds_over_duty_and_delay():
    period = 1000.0
    for duty in np.linspace(0.30, 0.70, 41):
        for ratio in np.linspace(0.002, 3.998, 2000):
            verdict = model.range_verdict(*model.tap_samples(ratio * period, period, duty))
            if verdict == IN_RANGE:
                assert 2 / 3 <= ratio <= 4 / 3, (duty, ratio)
            elif verdict == SHORT:
                assert ratio < 0.94, (duty, ratio)
            else:
                assert ratio > 1.2, (duty, ratio)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_two_periods_never_read_in_range(duty):
    period = 1000.0
    for ratio in np.linspace(1.95, 2.10, 61):
        assert model.range_verdict(*model.tap_samples(ratio * period, period, duty)) == LONG


def test_stopped_line_reads_long():
    assert model.range_verdict((0, 0, 1), (1, 1, 0), active=False) == LONG


# LOCK

def test_known_line_locks_at_expected_code():
    time_us, loop = model.cold_lock(KNOWN_LINE, 450e6)
    controller = loop.controller
    assert controller.coarse == 23
    assert controller.fine == pytest.approx(144.4, abs=2.5)
    assert controller.coarse_step == pytest.approx(100, abs=1)
    assert controller.calibrated and not controller.duty_fault
    assert abs(loop.trace.error_ps[-1]) <= 2.5 * 0.5
    assert 2.0 < time_us < 5.0


@pytest.mark.parametrize("steps", [10, -10])
def test_step_response_settles(steps):
    cycles, error = model.step_response(KNOWN_LINE, 450e6, steps=steps, cycles=150)
    start = error[0]
    assert start == pytest.approx(steps * 0.5, abs=0.5)

    # three cycles of loop delay, then one fine step a cycle toward zero
    assert error[1] == error[2] == start
    assert error[3] - error[2] == pytest.approx(-np.sign(steps) * 0.5)
    assert np.all(np.abs(error[-50:]) <= 2.5 * 0.5)
    assert model.settling_cycles(error, 3 * 0.5) < 100


@pytest.mark.parametrize("duty_in, code_sign", [(0.45, +1), (0.55, -1)])
def test_duty_search_corrects_input(duty_in, code_sign):
    _, loop = model.cold_lock(KNOWN_LINE, 450e6, duty_in)
    assert not loop.controller.duty_fault
    assert np.sign(loop.controller.duty_code) == code_sign
    assert loop.trace.duty_pct[-1] == pytest.approx(50.0, abs=0.15)


def test_duty_35_pct_raises_fault_and_still_locks():
    _, loop = model.cold_lock(KNOWN_LINE, 450e6, 0.35)
    assert loop.controller.duty_fault
    assert loop.controller.duty_code == model.DUTY_TOP
    assert loop.controller.locked


def test_relock_after_drift_within_budget():
    # 89 ps over 40 K, inside one coarse step plus half the fine range (114 ps)
    parameters = LoopParameters(line=Line(1000.0, 50.0, 0.5, tempco_per_k=1.0e-3))
    for delta in (40.0, -40.0):
        time_us, loop = model.relock(parameters, 450e6, delta)
        assert time_us < 2.0
        assert loop.controller.fallbacks == 0
        assert abs(loop.trace.error_ps[-1]) <= 2.5 * 0.5


def test_relock_beyond_reach_falls_back_to_cold():
    time_us, loop = model.relock(KNOWN_LINE, 450e6, 200.0)
    assert loop.controller.fallbacks == 1
    assert loop.controller.locked
    assert time_us > 2.0


def test_frequency_jump_out_of_range_restarts_search():
    _, loop = model.cold_lock(KNOWN_LINE, 450e6)
    loop.analog.set_frequency(650e6)
    cycles = loop.run_until_locked(1500)
    states = loop.trace.state[-cycles - 128:]
    assert "coarse search" in states
    assert abs(loop.trace.error_ps[-1]) <= 2.5 * 0.5


def test_settling_cycles():
    error = np.array([5.0, 3.0, -2.5, 0.5, -0.4, 0.3])
    assert model.settling_cycles(error, 1.0) == 3
    assert model.settling_cycles(-error, 1.0) == 3
    with pytest.raises(model.ModelError):
        model.settling_cycles(error[::-1], 1.0)


def test_duty_waits_grow_with_step():
    settings = model.ControllerSettings()
    waits = [settings.duty_wait(step) for step in (1, 2, 4, 8, 16, 32, 64, 128)]
    assert waits == sorted(waits) and waits[0] < waits[-1]
