import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "duty.py"
spec = importlib.util.spec_from_file_location("duty_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
PERIOD = 1 / 600e6
SENSE = "xtop.sense0"
VMID = bench.detector_paths()[1]


def record(duty_share, stop_cycles=9.25, vmid=0.6, early_share=None):
    """A sense clock of the given duty (another duty before cycle 5 when early_share is set) and a flat vmid."""
    time = np.linspace(0, stop_cycles * PERIOD, 40000)
    phase = (time / PERIOD) % 1.0
    share = np.where(time < 5 * PERIOD, early_share or duty_share, duty_share)
    # 20 ps ramps that cross mid-supply at the nominal edges, the rising one a tenth into the cycle
    ramp = 20e-12 / PERIOD
    rising = np.clip((phase - 0.1 + ramp / 2) / ramp, 0, 1)
    falling = np.clip((0.1 + share + ramp / 2 - phase) / ramp, 0, 1)
    sense = VDD * np.minimum(rising, falling)
    return {"time": time, f"v({SENSE})": sense, f"v({VMID})": np.full_like(time, vmid)}


def test_window_level_reads_the_last_four_cycles():
    sense, vmid = bench.window_level(record(0.45), VDD, 9.25 * PERIOD)
    assert sense / VDD == pytest.approx(0.45, abs=2e-4)
    assert vmid == pytest.approx(0.6)


def test_window_level_leaves_out_the_cycles_before_its_window():
    sense, _ = bench.window_level(record(0.52, early_share=0.40), VDD, 9.25 * PERIOD)
    assert sense / VDD == pytest.approx(0.52, abs=2e-4)
    sense, _ = bench.window_level(record(0.40, early_share=0.52), VDD, 9.25 * PERIOD)
    assert sense / VDD == pytest.approx(0.40, abs=2e-4)


def test_window_level_needs_four_cycles_and_its_nodes():
    with pytest.raises(bench.BenchError):
        bench.window_level(record(0.45, stop_cycles=3.5), VDD, 3.5 * PERIOD)
    garbled = record(0.45)
    del garbled[f"v({VMID})"]
    with pytest.raises(KeyError):
        bench.window_level(garbled, VDD, 9.25 * PERIOD)
