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


# DRIFTED LINE

LINE = model.Line(1100.0, 60.0, 0.8)
PERIOD_PS = 1e12 / 450e6


def scaled(line, offset=1.0, coarse=1.0, fine=1.0):
    return model.Line(line.offset_ps * offset, line.coarse_step_ps * coarse, line.fine_step_ps * fine)


def probe_delays(line, probe):
    return {point: line.delay_ps(*point) for point in probe}


def test_drifted_line_recovers_known_steps():
    probe = model_bench.probe_points((17, 128))
    assert probe == [(17, 128), (17, 64), (18, 128)]
    hot = scaled(LINE, 1.05, 1.08, 1.02)
    found = model_bench.drifted_line(LINE, probe, probe_delays(LINE, probe), probe_delays(hot, probe))
    assert found.fine_step_ps == pytest.approx(hot.fine_step_ps)
    assert found.coarse_step_ps == pytest.approx(hot.coarse_step_ps)
    assert found.offset_ps == pytest.approx(hot.offset_ps)


def test_drifted_line_refuses_a_falling_step():
    probe = model_bench.probe_points((31, 100))
    assert probe == [(31, 100), (31, 164), (30, 100)]
    base = probe_delays(LINE, probe)
    found = dict(base)
    found[(30, 100)] = found[(31, 100)] + 1.0
    with pytest.raises(ModelError):
        model_bench.drifted_line(LINE, probe, base, found)


def test_line_at_each_side():
    hot, cold = scaled(LINE, 1.06, 1.06, 1.1), scaled(LINE, 0.95, 0.95, 0.9)
    drifted = {+1: hot, -1: cold}
    assert model_bench.line_at(LINE, drifted, 20.0).fine_step_ps == pytest.approx(0.8 * 1.05)
    assert model_bench.line_at(LINE, drifted, -20.0).fine_step_ps == pytest.approx(0.8 * 0.95)
    assert model_bench.line_at(LINE, drifted, 40.0) == pytest.approx(hot)
    assert model_bench.line_at(LINE, drifted, 0.0) == LINE

    # a side without its own drift takes the other side's slope
    assert model_bench.line_at(LINE, {-1: cold}, 20.0).fine_step_ps == pytest.approx(0.8 * 1.05)
    assert model_bench.line_at(LINE, {+1: hot}, -40.0).offset_ps == pytest.approx(1100.0 * 0.94)


# KEPT CODES

def drifted_lines(signs, hot=1.06):
    return {sign: scaled(LINE, hot ** sign, hot ** sign, (hot + 0.02) ** sign) for sign in signs}


@pytest.mark.parametrize("temp, signs", [(25.0, [+1, -1]), (125.0, [-1]), (-40.0, [+1])])
def test_relock_cases_lock_before_standby(temp, signs):
    drifted = drifted_lines(signs)
    cases = model_bench.relock_cases(LINE, drifted, temp, PERIOD_PS)
    assert sorted({case.sign for case in cases}) == sorted(signs)
    assert {case.position for case in cases} == set(model_bench.POSITIONS)
    for case in cases:
        assert case.before.delay_ps(case.coarse, case.fine) == pytest.approx(PERIOD_PS, abs=0.5)
        assert case.before == model_bench.line_at(LINE, drifted, case.offset_k)
        assert case.after == model_bench.line_at(LINE, drifted, case.offset_k + case.sign * 40.0)
        assert np.sign(case.after.delay_ps(16, 128) - case.before.delay_ps(16, 128)) == case.sign
        assert -40.0 <= temp + case.offset_k <= 125.0
        assert -40.0 <= temp + case.offset_k + case.sign * 40.0 <= 125.0
        assert 2 <= case.fine <= 253

    # the fine code sits near both ends and the middle
    fines = [case.fine for case in cases]
    assert min(fines) < 40 and max(fines) > 215 and any(abs(fine - 128) < 5 for fine in fines)


def test_relock_cases_put_the_centre_where_asked():
    cases = model_bench.relock_cases(LINE, drifted_lines([+1, -1]), 25.0, PERIOD_PS)
    for case in cases:
        step = case.before.coarse_in_fine
        centred = (case.fine - 128 + step / 2) % step - step / 2
        assert centred == pytest.approx(case.position * LINE.coarse_in_fine, abs=2.0)


def test_relock_cases_need_a_drift():
    with pytest.raises(ModelError):
        model_bench.relock_cases(LINE, {}, 25.0, PERIOD_PS)


# LOCK TIMES

def cold_figures(ns, duty_code=0, fault=0):
    return {"lock_ns": ns, "lock_cycles": ns / 8.9, "lock_step": 75.0, "lock_duty_code": duty_code,
            "lock_duty_pct": 50.1, "lock_duty_fault": fault}


def relock_figures(ns, states=0b111100000, fault=0, rise_duty=50.1):
    return {"relock_ns": ns, "relock_cycles": ns / 8.9, "relock_states": states, "relock_coarse": 16.0,
            "kept_coarse": 17.0, "relock_duty_fault": fault, "relock_rise_duty_pct": rise_duty}


@pytest.mark.parametrize("order", [0, 1])
def test_lock_times_take_the_worst(monkeypatch, order):
    cold = {0.50: 3000.0, 0.45: 3400.0, 0.55: 3200.0}
    if order:
        cold = {0.50: 3600.0, 0.45: 3400.0, 0.55: 3200.0}
    worst_relock = ("relock_45_003_high" if order else "relock_55_010_low")
    worst_duty = ("relock_55_001_low" if order else "relock_45_002_high")
    receivers = {+1: model.Receiver(2.5, 1.5, 3.0), -1: model.Receiver(2.5, 1.5, -2.0)}
    calls = []

    def relock(loop, parameters, frequency, duty, preset, before, after, name, receiver_after, stop_high):
        calls.append((duty, preset, before, after, receiver_after, stop_high, name))
        return relock_figures(1900.0 if name == worst_relock else 1000.0 + len(calls),
                              states=0b10 if name == "relock_50_000_low" else 0b111100000,
                              rise_duty=49.6 if name == worst_duty else 50.1 + 0.001 * len(calls))

    monkeypatch.setattr(model_bench.rtl_loop, "cold_lock",
                        lambda loop, parameters, frequency, duty, name: cold_figures(cold[duty], round(100 * (0.5 - duty))))
    monkeypatch.setattr(model_bench.rtl_loop, "relock", relock)

    drifted = drifted_lines([+1, -1])
    figures = model_bench.lock_times(None, model.LoopParameters(), drifted, 25.0, receivers)
    cases = model_bench.relock_cases(model.LoopParameters().line, drifted, 25.0, PERIOD_PS)
    index = int(worst_relock.split("_")[2])
    assert figures["cold_lock_us"] == pytest.approx(max(cold.values()) / 1e3)
    assert figures["cold_lock_duty_in_pct"] == pytest.approx(50.0 if order else 45.0)
    assert figures["relock_us"] == pytest.approx(1.9)
    assert figures["relock_duty_in_pct"] == pytest.approx(45.0 if order else 55.0)
    assert (figures["relock_kept_coarse"], figures["relock_kept_fine"]) == (cases[index].coarse, cases[index].fine)
    assert figures["relock_drift_k"] == cases[index].sign * 40.0
    assert figures["relock_position"] == cases[index].position
    assert figures["relock_cases"] == 6 * len(cases)
    assert figures["relock_fallbacks"] == 1
    assert figures["relock_stopped_high"] == order
    assert figures["relock_rx_skew_drift_ps"] == (3.0 if cases[index].sign > 0 else -2.0)
    assert figures["relock_rise_duty_error_pct"] == pytest.approx(0.4)

    # each relock starts from its own duty's cold-lock code, stops both ways and takes the receiver
    # of its drift
    assert {(duty, preset[3]) for duty, preset, *_ in calls} == {(0.5, 0), (0.45, 5), (0.55, -5)}
    assert {stop_high for *_, stop_high, _ in calls} == {False, True}
    for _, _, _, after, receiver, _, name in calls:
        sign = cases[int(name.split("_")[2])].sign
        assert receiver == receivers[sign]


def test_lock_times_report_any_duty_fault(monkeypatch):
    monkeypatch.setattr(model_bench.rtl_loop, "cold_lock",
                        lambda loop, parameters, frequency, duty, name: cold_figures(3000.0))
    faults = iter([0] * 10 + [1] + [0] * 1000)
    monkeypatch.setattr(model_bench.rtl_loop, "relock",
                        lambda *args, **kwargs: relock_figures(1000.0, fault=next(faults)))
    figures = model_bench.lock_times(None, model.LoopParameters(), drifted_lines([+1]), -40.0)
    assert figures["duty_fault"] == 1


def test_fast_starts_report_each_start(monkeypatch):
    found = {(600e6, 0.45): (3100.0, 1.01, 0), (600e6, 0.35): (3300.0, 0.99, 1)}
    monkeypatch.setattr(model_bench.rtl_loop, "cold_lock", lambda loop, parameters, frequency, duty, name: {
        "lock_ns": found[(frequency, duty)][0], "lock_line_periods": found[(frequency, duty)][1],
        "lock_duty_pct": 49.0 + duty, "lock_duty_fault": found[(frequency, duty)][2]})
    figures = model_bench.fast_starts(None, model.LoopParameters())
    assert figures["cold_600_45_us"] == pytest.approx(3.1) and figures["cold_600_35_us"] == pytest.approx(3.3)
    assert figures["cold_600_45_line_periods"] == 1.01 and figures["cold_600_35_duty_fault"] == 1
    assert figures["cold_600_35_duty_pct"] == pytest.approx(49.35)
