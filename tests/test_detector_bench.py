import importlib.util
from pathlib import Path

import numpy as np
import pytest

from touqgen.duty import RampThresholds
from touqgen.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "detector.py"
spec = importlib.util.spec_from_file_location("detector_bench", BENCH)
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

PERIOD = 1e-6 / 600


# CLOCK POINTS
def test_clock_points_give_each_cycle_its_duty():
    points = np.array(detector.clock_points([40.0, 60.0], PERIOD, 50e-12, 1.2, first=3))
    assert points.shape == (8, 2)
    starts = (np.array([3, 4]) + 0.25) * PERIOD
    assert points[0::4, 0] == pytest.approx(starts)
    assert points[2::4, 0] - points[0::4, 0] == pytest.approx(np.array([0.4, 0.6]) * PERIOD)
    assert points[:, 1].tolist() == [0, 1.2, 1.2, 0] * 2


# TURNED RAMP
def test_turned_duties_fall_from_the_turn_at_the_ramp_rate_to_the_floor():
    duties = detector.duty.ramp_duties(500, detector.LOW_PCT, detector.HIGH_PCT, 24, detector.RAMP_CYCLES)
    turned = detector.turned_duties(duties, 150)
    rate = (detector.HIGH_PCT - detector.LOW_PCT) / detector.RAMP_CYCLES
    assert turned.size == duties.size - 150
    assert turned[0] == pytest.approx(duties[149] - rate)
    assert turned[1] - turned[0] == pytest.approx(-rate)
    assert turned[-1] == pytest.approx(detector.LOW_PCT)
    assert np.all(np.diff(turned) <= 0)


# TURN MARGIN
def test_turn_margin_counts_lags_to_the_nearer_falling_crossing_in_both_orders():
    time = np.arange(10.0)
    duty_pct = np.linspace(50.0, 54.5, 10)
    thresholds = RampThresholds(up=(51.0, 52.0), down=(49.4, 50.0))  # lag 0.9 %
    assert thresholds.lag_pct == pytest.approx(0.9)
    assert detector.turn_margin_lags(8.0, time, duty_pct, thresholds) == pytest.approx(4.0 / 0.9)
    swapped = RampThresholds(up=(52.0, 51.0), down=(50.0, 49.4))
    assert detector.turn_margin_lags(8.0, time, duty_pct, swapped) == pytest.approx(4.0 / 0.9)
    assert detector.turn_margin_lags(2.0, time, duty_pct, thresholds) == pytest.approx(1.0 / 0.9)


def test_turn_margin_refuses_a_ramp_without_lag():
    with pytest.raises(MeasurementError):
        detector.turn_margin_lags(1.0, np.arange(3.0), np.full(3, 50.0), RampThresholds(up=(50.0, 50.0), down=(50.0, 50.0)))


# SYNCHRONIZER INPUTS
CELLS = Path(__file__).resolve().parent / "cases" / "flop_cell.spice"


def test_flop_inputs_copy_the_gates_on_the_named_ports_only():
    lines = detector.flop_inputs("flop_cell", {"D": "duty_hi", "CLK": "clk_ctl"}, "sync", "vlogic", CELLS)
    assert sorted(line.split()[0] for line in lines) == ["xsync_n0", "xsync_n2", "xsync_p1", "xsync_p2"]
    n2 = next(line for line in lines if line.startswith("xsync_n2 ")).split()
    assert n2[1:6] == ["0", "clk_ctl", "0", "0", "sg13_lv_nmos"]
    assert "w=740.00n" in n2 and not any(word.startswith("m=") for word in n2)
    p1 = next(line for line in lines if line.startswith("xsync_p1 ")).split()
    assert p1[1:5] == ["vlogic", "duty_hi", "vlogic", "vlogic"]


@pytest.mark.parametrize("cell, ports", [("missing_cell", {"D": "duty_hi"}),
                                         ("flop_cell", {"SET_B": "duty_hi"}),
                                         ("flop_cell", {"Q": "duty_hi"})])
def test_flop_inputs_fail_on_a_missing_cell_port_or_gate(cell, ports):
    with pytest.raises(detector.SimulationError):
        detector.flop_inputs(cell, ports, "sync", "vlogic", CELLS)
