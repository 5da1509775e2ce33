import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "power.py"
spec = importlib.util.spec_from_file_location("power_bench", BENCH)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-03 1.000000e-04 1.000000e-07 2.100100e-03  80.0%
Combinational        1.000000e-04 4.000000e-04 2.000000e-07 5.002000e-04  20.0%
------------------------------------------------------------------------
Total                2.100000e-03 5.000000e-04 3.000000e-07 2.600300e-03 100.0%
                            80.8%        19.2%         0.0%
Net clk_ctl
 Pin capacitance: 0.500000-1.000000
 Wire capacitance: 0.000000
 Total capacitance: 0.500000-1.000000
"""


def test_controller_power_adds_the_clock_pins_at_their_larger_capacitance():
    figures = power.controller_figures(REPORT)
    clock_mw = 1e-12 * 1.2 ** 2 * 150e6 * 1e3
    assert figures["controller_clock_mw"] == pytest.approx(clock_mw)
    assert figures["controller_mw"] == pytest.approx(2.6003 + clock_mw)


def test_a_single_clock_capacitance_is_read():
    report = REPORT.replace("Total capacitance: 0.500000-1.000000", "Total capacitance: 0.250000")
    assert power.controller_figures(report)["controller_clock_mw"] == pytest.approx(0.25e-12 * 1.44 * 150e9)


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("Total capacitance", "Capacitance"),
    REPORT.replace("Total                2.100000e-03", "Total                nan"),
    REPORT.splitlines()[6][:40],
])
def test_a_missing_or_garbled_report_fails(report):
    with pytest.raises(power.BenchError):
        power.controller_figures(report)
