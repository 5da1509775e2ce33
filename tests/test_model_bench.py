import numpy as np
import pytest
from scipy.special import gammaincc

from touqgen import model, model_bench
from touqgen.model import ModelError

VDD = 1.2


def known_table(offset=1100.0, coarse_step=48.0, fine_step=0.55, points=model_bench.NOMINAL_POINTS):
    coarse, fine = (np.array(column, dtype=float) for column in zip(*points))
    return coarse, fine, offset + coarse_step * coarse + fine_step * fine


# LINE

def test_known_table_gives_known_steps():
    line, residual = model_bench.fit_line(*known_table())
    assert line.offset_ps == pytest.approx(1100.0)
    assert line.coarse_step_ps == pytest.approx(48.0)
    assert line.fine_step_ps == pytest.approx(0.55)
    assert line.coarse_in_fine == pytest.approx(48.0 / 0.55)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_error_reports_a_bent_table():
    coarse, fine, delay = known_table()
    delay = delay + 0.05 * coarse ** 2
    _, residual = model_bench.fit_line(coarse, fine, delay)
    assert residual > 5.0


def garble(kind):
    coarse, fine, delay = known_table()
    if kind == "nan":
        delay[10] = np.nan
    elif kind == "coarse falls":
        delay[coarse == 24] -= 500.0
    elif kind == "fine falls":
        delay[(coarse == 16) & (fine == 192)] = 1100.0 + 48.0 * 16
    elif kind == "twice":
        coarse[1], fine[1] = coarse[0], fine[0]
    elif kind == "short":
        delay = delay[:-1]
    elif kind == "fraction":
        coarse[3] = 1.5
    elif kind == "outside":
        fine[1] = 256
    elif kind == "text":
        delay = delay.astype(object)
        delay[2] = "ps"
    return coarse, fine, delay


@pytest.mark.parametrize("kind", ["nan", "coarse falls", "fine falls", "twice", "short", "fraction", "outside", "text"])
def test_garbled_table_raises(kind):
    with pytest.raises(ModelError):
        model_bench.fit_line(*garble(kind))


def test_tempco_both_ways():
    assert model_bench.tempco(2000.0, 2096.0, 40.0) == pytest.approx(1.2e-3)
    assert model_bench.tempco(2000.0, 1928.0, -40.0) == pytest.approx(0.9e-3)
    with pytest.raises(ModelError):
        model_bench.tempco(2000.0, 2096.0, 0.0)
    with pytest.raises(ModelError):
        model_bench.tempco(2000.0, np.nan, 40.0)


def test_drift_stays_inside_the_temperature_range():
    assert model_bench.drift_temperatures(25.0) == [(+1, "hot", 65.0), (-1, "cold", -15.0)]
    assert model_bench.drift_temperatures(-40.0) == [(+1, "hot", 0.0)]
    assert model_bench.drift_temperatures(125.0) == [(-1, "cold", 85.0)]
    with pytest.raises(ModelError):
        model_bench.drift_temperatures(25.0, 200.0)


# RECEIVER

def receiver_table(up=2.5, down=1.5, zero=1105.0):
    codes = np.array(model_bench.RX_CODES)
    high = zero + np.where(codes > 0, up * codes, down * codes)
    return codes, high


def test_receiver_fit_gives_known_shifts():
    codes, high = receiver_table()
    receiver = model_bench.fit_receiver(codes, high, 1111.1, 2222.2)
    assert receiver.shift_up_ps == pytest.approx(2.5)
    assert receiver.shift_down_ps == pytest.approx(1.5)
    assert receiver.skew_ps == pytest.approx(1105.0 - 1111.1)

    # order of the rows does not matter
    flipped = model_bench.fit_receiver(codes[::-1], high[::-1], 1111.1, 2222.2)
    assert flipped == receiver


@pytest.mark.parametrize("kind", ["swapped", "bump", "no zero", "nan", "one side"])
def test_garbled_receiver_table_raises(kind):
    codes, high = receiver_table()
    if kind == "swapped":
        high = high[::-1]
    elif kind == "bump":
        high[codes == 16] = high[codes == 64] + 1.0
    elif kind == "no zero":
        codes, high = codes[codes != 0], high[codes != 0]
    elif kind == "nan":
        high[3] = np.nan
    elif kind == "one side":
        codes, high = codes[codes >= 0], high[codes >= 0]
    with pytest.raises(ModelError):
        model_bench.fit_receiver(codes, high, 1111.1, 2222.2)


def clock(high, period=2222.2e-12, cycles=6, edge=40e-12):
    time = np.arange(0, cycles * period, 2e-12)
    phase = time % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return time, VDD * (rise - fall)


@pytest.mark.parametrize("high", [1000e-12, 1200e-12])
def test_high_time_of_known_clock(high):
    time, wave = clock(high)
    assert model_bench.high_time_ps(time, wave, VDD, 1e-9) == pytest.approx(high * 1e12, abs=0.05)


def test_high_time_raises_on_a_stopped_clock():
    time, wave = clock(1000e-12)
    with pytest.raises(ModelError):
        model_bench.high_time_ps(time, np.where(time < 4e-9, wave, 0.0), VDD, 4e-9)


# AVERAGER

def ladder_step(tau, stop, start=10e-9, sections=3):
    time = np.linspace(0, stop, 20001)
    source = np.where(time < start, 0.0, VDD)
    elapsed = np.clip(time - start, 0, None)
    output = VDD * (1 - gammaincc(sections, sections * elapsed / tau))
    return time, source, output


@pytest.mark.parametrize("tau", [30e-9, 75e-9])
def test_settling_tau_of_model_ladder(tau):
    time, source, output = ladder_step(tau, 12 * tau)
    found, taus = model_bench.settling_tau(time, source, output, VDD)
    assert found == pytest.approx(tau, rel=0.01)
    assert taus == pytest.approx([tau] * len(taus), rel=0.01)


def test_settling_tau_takes_the_slow_tail():
    # a ladder that is quick to half way but settles like a slower one
    time, source, fast = ladder_step(40e-9, 1.2e-6)
    _, _, slow = ladder_step(90e-9, 1.2e-6)
    found, taus = model_bench.settling_tau(time, source, 0.7 * fast + 0.3 * slow, VDD)
    assert taus[0] < 55e-9
    assert np.all(np.diff(taus) > 0)
    assert found == taus[-1] and 75e-9 < found < 90e-9


def test_settling_tau_raises_when_run_is_short():
    time, source, output = ladder_step(75e-9, 150e-9)
    with pytest.raises(ModelError):
        model_bench.settling_tau(time, source, output, VDD)


def test_settling_tau_raises_without_step():
    time, _, output = ladder_step(75e-9, 1e-6)
    with pytest.raises(ModelError):
        model_bench.settling_tau(time, np.zeros_like(time), output, VDD)


# COMPARATOR

def comparator_run(threshold, hysteresis, ramp=4e-3, decisions=40, period=1 / 150e6, latency=0.4e-9):
    """Triangle on inp - inn, a decision at each rising clock edge, output latched `latency` later."""
    stop = (2 * decisions + 2) * period
    time = np.arange(0, stop, period / 200)
    clock = np.where((time % period) >= period / 2, VDD, 0.0)
    peak = (decisions + 1) * period
    difference = np.interp(time, [0, period, peak, stop], [-ramp, -ramp, ramp, -ramp])

    output = np.zeros_like(time)
    high = False
    for edge in np.arange(period / 2, stop, period):
        level = np.interp(edge, time, difference)
        high = level > threshold - hysteresis if high else level > threshold + hysteresis
        output[time >= edge + latency] = VDD if high else 0.0
    return time, clock, difference, output


def test_ramp_thresholds_find_threshold_and_hysteresis():
    rising, falling = model_bench.ramp_thresholds(*comparator_run(1.0e-3, 0.5e-3), VDD)
    step = 2 * 4e-3 / 40
    assert rising == pytest.approx(1.5e-3, abs=step)
    assert falling == pytest.approx(0.5e-3, abs=step)


def test_ramp_thresholds_raise_when_never_flipping():
    with pytest.raises(ModelError):
        model_bench.ramp_thresholds(*comparator_run(6e-3, 0.0), VDD)


def test_comparator_fit_splits_offset_residual_and_hysteresis():
    # input offset +1 mV, uncancelled 0.2 mV, hysteresis 0.3 mV
    chop0 = (1.0e-3 + 0.2e-3 + 0.3e-3, 1.0e-3 + 0.2e-3 - 0.3e-3)
    chop1 = (-1.0e-3 + 0.2e-3 + 0.3e-3, -1.0e-3 + 0.2e-3 - 0.3e-3)
    comparator, residual, hysteresis = model_bench.fit_comparator(chop0, chop1)
    assert comparator.offset_v == pytest.approx(1.0e-3)
    assert residual == pytest.approx(0.2e-3)
    assert hysteresis == pytest.approx(0.3e-3)
    swapped, _, _ = model_bench.fit_comparator(chop1, chop0)
    assert swapped.offset_v == pytest.approx(-1.0e-3)


# LOCK TIMES

def test_lock_times_take_the_worst(monkeypatch):
    class Loop:
        def __init__(self, fault):
            self.controller = type("Controller", (), {"duty_fault": fault})()

    cold = {0.50: 3.0, 0.45: 3.4, 0.55: 3.2}
    relock = {(+40.0, 0.50): 1.1, (+40.0, 0.45): 1.3, (+40.0, 0.55): 1.2,
              (-40.0, 0.50): 1.6, (-40.0, 0.45): 1.0, (-40.0, 0.55): 1.05}
    monkeypatch.setattr(model, "cold_lock", lambda p, f, duty: (cold[duty], Loop(False)))
    monkeypatch.setattr(model, "relock", lambda p, f, delta, duty: (relock[(delta, duty)], Loop(delta < 0 and duty == 0.45)))

    figures = model_bench.lock_times(model.LoopParameters(), {+1: 1e-3, -1: 1e-3})
    assert figures == {"cold_lock_us": 3.4, "relock_us": 1.6, "duty_fault": 1}

    # the same with the worst cases moved
    cold = {0.50: 3.6, 0.45: 3.4, 0.55: 3.2}
    relock = {key: (2.0 if key == (+40.0, 0.55) else 1.0) for key in relock}
    figures = model_bench.lock_times(model.LoopParameters(), {+1: 1e-3, -1: 1e-3})
    assert figures["cold_lock_us"] == 3.6 and figures["relock_us"] == 2.0


def test_lock_times_drift_each_way_with_its_own_tempco(monkeypatch):
    seen = []

    def relock(parameters, frequency, delta, duty):
        seen.append((delta, parameters.line.tempco_per_k))
        return 1.0, type("Loop", (), {"controller": type("C", (), {"duty_fault": False})()})()

    monkeypatch.setattr(model, "relock", relock)
    model_bench.lock_times(model.LoopParameters(), {+1: 1.5e-3, -1: 0.8e-3}, duties=(0.5,))
    assert sorted(seen) == [(-40.0, 0.8e-3), (40.0, 1.5e-3)]
