import subprocess

import numpy as np
import pytest

from touqgen import cosim, model, rtl_loop
from touqgen.model import Comparator, Line, LoopParameters, ModelError, PhaseDetector, Receiver

# Line of 1000 ps at codes 0, 50 ps a coarse step and 0.5 ps a fine step, so N = 100. At 450 MHz
# (2222.2 ps) it locks at coarse 23 near fine 144, where the line reads 0.222 ps short.
KNOWN = LoopParameters(line=Line(1000.0, 50.0, 0.5), receiver=Receiver(2.5, 1.5, 0.0))
PERIOD_PS = 1e12 / 450e6


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return rtl_loop.RtlLoop(tmp_path_factory.mktemp("rtl_loop"))


def known_delay(coarse, fine, scale=1.0):
    return (1000.0 + 50.0 * coarse + 0.5 * fine) * scale


# PARAMETER PASSING

def test_preset_error_and_first_steps(loop):
    times, error = rtl_loop.phase_step(KNOWN, 450e6, 23, 164, 100, 0, 40, folder=loop.folder)
    assert times[:3] == pytest.approx([0.0, 4 / 450e6, 8 / 450e6])
    assert error[0] == pytest.approx((known_delay(23, 164) - PERIOD_PS) * 1e-12, abs=1e-15)

    # A long line walks down one fine step a cycle.
    steps = np.diff(error[:20]) * 1e12
    assert steps == pytest.approx(np.full(steps.size, -0.5), abs=1e-3)
    assert abs(error[-1]) < 1.5e-12


def test_phase_step_takes_the_wrapper_window(loop, monkeypatch):
    seen = []

    def run(self, name, scenario, settings, decisions=False):
        seen.append(settings["lock_window"])
        raise ModelError("stop here")

    monkeypatch.setattr(rtl_loop.RtlLoop, "run", run)
    for window in (None, 24):
        with pytest.raises(ModelError, match="stop here"):
            rtl_loop.phase_step(KNOWN, 450e6, 23, 164, 100, 0, 10, folder=loop.folder, window=window)
    assert seen == [cosim.wrapper_parameter("LOCK_WINDOW"), 24]


def test_loop_delay_is_three_cycles(loop):
    # Without detector noise the walk turns three cycles after the first early decision, so it
    # overshoots zero by two more steps.
    quiet = LoopParameters(line=KNOWN.line, receiver=KNOWN.receiver, detector=PhaseDetector(noise_ps=0.0))
    _, error = rtl_loop.phase_step(quiet, 450e6, 23, 164, 100, 0, 40, folder=loop.folder)
    error = error * 1e12
    first = int(np.argmax(error < 0))
    assert error[first] == pytest.approx(-0.2222, abs=1e-3)
    assert error[first + 2] == pytest.approx(error[first] - 1.0, abs=1e-3)
    assert error.min() == pytest.approx(error[first + 2], abs=1e-3)
    assert error[first + 3] == pytest.approx(error[first + 2] + 0.5, abs=1e-3)


def test_short_preset_walks_up(loop):
    _, error = rtl_loop.phase_step(KNOWN, 450e6, 23, 124, 100, 0, 30, folder=loop.folder)
    assert error[0] == pytest.approx((known_delay(23, 124) - PERIOD_PS) * 1e-12, abs=1e-15)
    assert np.all(np.diff(error[4:20]) > 0)


@pytest.mark.parametrize("code, shift", [(20, 20 * 2.5), (-20, -20 * 1.5)])
def test_duty_code_shifts_tap0(loop, code, shift):
    settings = (rtl_loop.analog_settings(KNOWN, 450e6, 0.5) | rtl_loop.scenario_settings()
                | rtl_loop.preset_settings(23, 144, 100, code) | {"step_cycles": 4})
    _, trace = loop.run("duty_shift", "step", settings)
    assert trace["duty_pct"][-1] == pytest.approx(100 * (0.5 + shift / PERIOD_PS), abs=1e-3)
    assert trace["duty_pct"][-1] == pytest.approx(100 * KNOWN.receiver.duty(0.5, code, PERIOD_PS), abs=1e-3)


@pytest.mark.parametrize("coarse_step, coarse", [(50.0, 0), (80.0, 31)])
def test_preset_out_of_range_restarts_the_search(loop, coarse_step, coarse):
    # The first preset is under 0.5 periods (short), the second 1.57 periods (long).
    parameters = LoopParameters(line=Line(1000.0, coarse_step, 0.5), receiver=KNOWN.receiver)
    delay = 1000.0 + coarse_step * coarse + 0.5 * 128
    assert not 0.5 < delay / PERIOD_PS < 1.5
    settings = (rtl_loop.analog_settings(parameters, 450e6, 0.5) | rtl_loop.scenario_settings()
                | rtl_loop.preset_settings(coarse, 128, 100, 0) | {"step_cycles": 400})
    figures, trace = loop.run(f"restart_{coarse}", "step", settings)
    after = trace["time_s"] > figures["origin_s"] + 1e-9
    assert trace["coarse"][after][0] == coarse
    assert 1 in trace["state"][after]
    assert abs(trace["error_ps"][-1]) <= 1.5


@pytest.mark.parametrize("window", [16, 64])
def test_lock_window_from_the_host(loop, window):
    settings = (rtl_loop.analog_settings(KNOWN, 450e6, 0.5) | rtl_loop.scenario_settings()
                | rtl_loop.preset_settings(23, 144, 100, 0, window) | {"step_cycles": 100})
    figures, trace = loop.run(f"window_{window}", "step", settings)
    cycle = np.round((trace["time_s"] - figures["origin_s"]) * 450e6 / 4)
    assert cycle[(cycle >= 0) & (trace["locked"] == 1)][0] == pytest.approx(window, abs=1)


def test_cold_lock_codes(loop):
    figures = rtl_loop.cold_lock(loop, KNOWN, 450e6, 0.5)
    assert figures["lock_coarse"] == 23
    assert abs(figures["lock_fine"] - 144.4) <= 3
    assert abs(figures["lock_step"] - 100) <= 2
    assert abs(figures["lock_error_ps"]) <= 1.5
    assert figures["lock_line_periods"] == pytest.approx(1.0 + figures["lock_error_ps"] / PERIOD_PS, abs=1e-4)
    assert figures["lock_cycles"] == pytest.approx(figures["lock_ns"] * 1e3 / (4 * PERIOD_PS), abs=0.5)


@pytest.mark.parametrize("duty_in, sign", [(0.45, +1), (0.55, -1)])
def test_cold_lock_corrects_duty(loop, duty_in, sign):
    figures = rtl_loop.cold_lock(loop, KNOWN, 450e6, duty_in)
    assert np.sign(figures["lock_duty_code"]) == sign
    assert figures["lock_duty_pct"] == pytest.approx(50.0, abs=0.2)
    assert figures["lock_duty_fault"] == 0


@pytest.mark.parametrize("residual", [10e-3, -10e-3])
def test_comparator_residual_moves_duty(loop, residual):
    # An error common to both chop states is not cancelled: the duty settles residual/vdd away.
    parameters = LoopParameters(line=KNOWN.line, receiver=KNOWN.receiver, comparator=Comparator(5e-3, residual, 0.5e-3))
    figures = rtl_loop.cold_lock(loop, parameters, 450e6, 0.5)
    assert figures["lock_duty_pct"] == pytest.approx(50.0 + 100 * residual / 1.2, abs=0.25)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_relock_follows_the_line_after_standby(loop, scale):
    after = Line(1000.0 * scale, 50.0 * scale, 0.5 * scale)
    figures = rtl_loop.relock(loop, KNOWN, 450e6, 0.5, (23, 144, 100, 0), KNOWN.line, after)
    assert figures["kept_coarse"] == 23
    delay = known_delay(figures["relock_coarse"], figures["relock_fine"], scale)
    assert abs(delay - PERIOD_PS) <= 1.5
    assert figures["relock_error_ps"] == pytest.approx(delay - PERIOD_PS, abs=1e-3)
    assert np.sign(figures["relock_coarse"] - 23) == -np.sign(scale - 1.0)


@pytest.mark.parametrize("stop_high", [True, False])
@pytest.mark.parametrize("skew", [6.0, -6.0])
def test_relock_reports_the_duty_as_it_locks(loop, stop_high, skew):
    # The receiver's skew drifts during standby and moves tap 0's duty by 0.27 %, which the kept
    # code still carries when lock rises, whichever rail the averager was left at.
    after = Receiver(2.5, 1.5, skew)
    figures = rtl_loop.relock(loop, KNOWN, 450e6, 0.5, (23, 144, 100, 0), KNOWN.line, KNOWN.line,
                              receiver_after=after, stop_high=stop_high)
    assert figures["relock_rise_duty_pct"] == pytest.approx(50.0 + 100 * skew / PERIOD_PS, abs=0.12)
    assert figures["preset_lock_rise_duty_pct"] == pytest.approx(50.0, abs=0.01)


# DECISIONS

def test_recorded_decisions_follow_the_decode(loop):
    # A preset far too long restarts the search, which visits short, long and in-range codes.
    # Each edge's sampler bits come from the codes of the cycle before the one that it ends,
    # and up from the cycle that it ends.
    line = Line(1000.0, 80.0, 0.5)
    parameters = LoopParameters(line=line, receiver=KNOWN.receiver, detector=PhaseDetector(noise_ps=0.0))
    settings = (rtl_loop.analog_settings(parameters, 450e6, 0.45) | rtl_loop.scenario_settings()
                | rtl_loop.preset_settings(31, 128, 100, 0) | {"step_cycles": 300})
    loop.run("decisions", "step", settings, decisions=True)
    trace = rtl_loop.read_trace(loop.folder / "decisions.csv")
    record = rtl_loop.read_decisions(loop.folder / "decisions.decisions.csv")
    cycle_s = 4 / 450e6
    edge = {round(time / cycle_s): k for k, time in enumerate(record["time_s"])}

    verdicts, checked = set(), 0
    for row in range(1, trace["time_s"].size - 1):
        delay = line.delay_ps(trace["coarse"][row], trace["fine"][row])
        duty = KNOWN.receiver.duty(0.45, int(trace["duty_code"][row]), PERIOD_PS)
        end = edge[round(trace["time_s"][row] / cycle_s) + 1]
        assert record["up"][end] == (model.wrapped_error_ps(delay, PERIOD_PS) < 0)

        # A sample that falls on an edge of tap 0 within rounding can read either way.
        times = [shift - k * delay / 4 for shift in (0.0, duty * PERIOD_PS) for k in (1, 2, 3)]
        if any(min(abs(time - edge_ps) % PERIOD_PS, PERIOD_PS - abs(time - edge_ps) % PERIOD_PS) < 1e-6
               for time in times for edge_ps in (0.0, duty * PERIOD_PS)):
            continue
        checked += 1
        rise, fall = model.tap_samples(delay, PERIOD_PS, duty)
        later = end + 1
        assert record["rise"][later] == sum(bit << k for k, bit in enumerate(rise))
        assert record["fall"][later] == sum(bit << k for k, bit in enumerate(fall))
        active = delay / 4 < min(duty, 1 - duty) * PERIOD_PS
        assert record["active"][later] == active
        verdicts.add(model.range_verdict(rise, fall, active))
    assert verdicts == {model.IN_RANGE, model.SHORT, model.LONG}
    assert checked > 200


def test_recorded_duty_decisions_follow_the_averager(loop):
    # The first edge updates the averager with the reset codes before the first traced cycle.
    # Each comparator decision reaches the controller's flops at the edge after it was taken.
    comparator = Comparator(3e-3, 1e-3, 0.5e-3)
    parameters = LoopParameters(line=KNOWN.line, receiver=KNOWN.receiver, comparator=comparator)
    loop.run("duty_decisions", "cold", rtl_loop.analog_settings(parameters, 450e6, 0.45)
             | rtl_loop.scenario_settings(), decisions=True)
    trace = rtl_loop.read_trace(loop.folder / "duty_decisions.csv")
    record = rtl_loop.read_decisions(loop.folder / "duty_decisions.decisions.csv")
    phi, gamma = parameters.averager.transition(4 / 450e6)

    state, last, expected = np.zeros(3), False, []
    rows = [0] + list(range(trace["time_s"].size))
    for row in rows:
        duty = KNOWN.receiver.duty(0.45, int(trace["duty_code"][row]), PERIOD_PS)
        state = phi @ state + gamma * 1.2 * duty
        offset = comparator.offset_v if trace["chop"][row] == 0 else -comparator.offset_v
        threshold = comparator.residual_v + offset + (-comparator.hysteresis_v if last else comparator.hysteresis_v)
        last = bool(state[-1] - 0.6 > threshold)
        expected.append(last)
    found = record["duty_hi"][1:len(rows) + 1].astype(bool)
    assert np.array_equal(found, np.array(expected[:found.size]))
    assert 0.2 < np.mean(found[100:]) < 0.8


# GARBLED INPUT

def full_settings():
    return (rtl_loop.analog_settings(KNOWN, 450e6, 0.5) | rtl_loop.scenario_settings()
            | rtl_loop.preset_settings(23, 144, 100, 0) | {"step_cycles": 4})


@pytest.mark.parametrize("change", ["missing", "unknown", "preset missing", "receiver missing"])
def test_run_fails_on_bad_parameters(loop, change):
    settings = full_settings()
    scenario = "step"
    if change == "missing":
        del settings["fine_step_ps"]
    elif change == "unknown":
        settings["fine_stepps"] = 0.5
    elif change == "preset missing":
        del settings["preset_step"]
    else:
        # a relock without the receiver after standby
        scenario = "relock"
        settings |= {"standby_ns": 100.0, "offset_after_ps": 1000.0, "coarse_step_after_ps": 50.0,
                     "fine_step_after_ps": 0.5, "rx_shift_up_after_ps": 2.5, "rx_shift_down_after_ps": 1.5,
                     "stop_high": 1}
    with pytest.raises(ModelError):
        loop.run("bad", scenario, settings)


def test_run_fails_on_garbled_file(loop):
    path = loop.folder / "garbled.par"
    rtl_loop.write_parameters(path, "step", full_settings())
    path.write_text(path.read_text().replace("fine_step_ps 0.5", "fine_step_ps half"))
    result = subprocess.run(["vvp", "-n", str(loop.image), f"+parameters={path}"], capture_output=True, text=True)
    assert result.returncode != 0


def test_build_fails_without_rtl(tmp_path):
    with pytest.raises(ModelError, match="no RTL"):
        rtl_loop.RtlLoop(tmp_path / "run", tmp_path / "empty")


def test_parameter_file_refuses_bad_values(tmp_path):
    with pytest.raises(ModelError):
        rtl_loop.write_parameters(tmp_path / "a.par", "step", {"vdd": float("nan")})
    with pytest.raises(ModelError):
        rtl_loop.write_parameters(tmp_path / "a.par", "warm", {"vdd": 1.2})
    with pytest.raises(ModelError):
        rtl_loop.preset_settings(32, 0, 100, 0)
    with pytest.raises(ModelError):
        rtl_loop.analog_settings(KNOWN, 450e6, 50.0)


def test_decision_reader(tmp_path):
    path = tmp_path / "decisions.csv"
    path.write_text("time_s,up,rise,fall,active,duty_hi\n1e-9,1,4,3,1,0\n")
    assert rtl_loop.read_decisions(path)["rise"].tolist() == [4]
    path.write_text("time_s,up,rise,fall,active\n1e-9,1,4,3,1\n")
    with pytest.raises(ModelError):
        rtl_loop.read_decisions(path)


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.csv"
    header = ",".join(rtl_loop.TRACE_COLUMNS)
    path.write_text(f"{header}\n1e-9,3,100,-2,1,0.5,50.1,0,5\n2e-9,3,101,-2,0,1.0,50.1,1,5\n")
    trace = rtl_loop.read_trace(path)
    assert trace["fine"].tolist() == [100, 101] and trace["duty_code"][0] == -2
    path.write_text(f"{header}\n1e-9,3,100,-2,1,x,50.1,0,5\n")
    with pytest.raises(ModelError):
        rtl_loop.read_trace(path)
    path.write_text(f"{header}\n")
    with pytest.raises(ModelError):
        rtl_loop.read_trace(path)
    with pytest.raises(ModelError):
        rtl_loop.read_trace(tmp_path / "none.csv")
