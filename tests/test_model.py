import numpy as np
import pytest

from touqgen import model
from touqgen.model import IN_RANGE, LONG, SHORT, Averager, Line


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


# AVERAGER

@pytest.mark.parametrize("interval", [2e-9, 8.9e-9])
def test_averager_transition_matches_settling(interval):
    averager = Averager(40e-9)
    phi, gamma = averager.transition(interval)
    state = np.zeros(3)
    for _ in range(10):
        state = phi @ state + gamma * 1.0
    assert 1.0 - state[-1] == pytest.approx(averager.settling_error(10 * interval), rel=1e-6)
