import importlib.util
import os
import shutil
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
    figures = power.controller_figures(REPORT, 150)
    clock_mw = 1e-12 * 1.2 ** 2 * 150e6 * 1e3
    assert figures["controller_clock_mw"] == pytest.approx(clock_mw)
    assert figures["controller_mw"] == pytest.approx(2.6003 + clock_mw)


def test_the_clock_pins_follow_the_controller_clock():
    slow = power.controller_figures(REPORT, 112.5)["controller_clock_mw"]
    assert slow == pytest.approx(1e-12 * 1.44 * 112.5e6 * 1e3)


def test_a_single_clock_capacitance_is_read():
    report = REPORT.replace("Total capacitance: 0.500000-1.000000", "Total capacitance: 0.250000")
    assert power.controller_figures(report, 150)["controller_clock_mw"] == pytest.approx(0.25e-12 * 1.44 * 150e9)


@pytest.mark.parametrize("report", [
    "",
    REPORT.replace("Total capacitance", "Capacitance"),
    REPORT.replace("Total                2.100000e-03", "Total                nan"),
    REPORT.splitlines()[6][:40],
])
def test_a_missing_or_garbled_report_fails(report):
    with pytest.raises(power.BenchError):
        power.controller_figures(report, 150)


# ACTIVITY RUN
RUN = """VCD info: dumpfile activity.vcd opened for output.
lock_cycle = 456
dump_cycles = 4096
held_cycles = 4352
fine_span = 4
mismatches = 0
unknown_cycles = 0
"""


def test_a_locked_run_gives_its_figures():
    figures = power.run_figures(RUN)
    assert figures == dict(controller_lock_cycle=456, controller_activity_cycles=4096, controller_fine_span=4)


@pytest.mark.parametrize("run", [
    "",
    RUN.replace("lock_cycle = 456", "lock_cycle = -1"),
    RUN.replace("mismatches = 0", "mismatches = 3"),
    RUN.replace("unknown_cycles = 0", "unknown_cycles = 1"),
    RUN.replace("held_cycles = 4352", "held_cycles = 4351"),
    RUN.replace("dump_cycles = 4096", "dump_cycles = 0").replace("held_cycles = 4352", "held_cycles = 256"),
    RUN.replace("fine_span = 4\n", ""),
    RUN.replace("mismatches = 0", "mismatches = none"),
    RUN + "lock_cycle = 456\n",
])
def test_a_run_that_missed_lock_or_the_rtl_or_is_garbled_fails(run):
    with pytest.raises(power.BenchError):
        power.run_figures(run)


ANNOTATION = """Annotated 11888 pin activities.
vcd         11888
unannotated     0
"""


def test_every_pin_annotated_from_the_vcd():
    assert power.annotation_figures(ANNOTATION)["annotated"] == 11888


@pytest.mark.parametrize("report", [
    "",
    ANNOTATION.replace("unannotated     0", "unannotated    12"),
    ANNOTATION.replace("vcd         11888", "vcd             0").replace("Annotated 11888", "Annotated 0"),
    ANNOTATION.replace("unannotated     0\n", ""),
    "Warning: vcd.cc line 1, clock clk_ctl vcd period 13.3 differs from SDC clock period 6.67\n" + ANNOTATION,
])
def test_a_missing_or_partial_annotation_fails(report):
    with pytest.raises(power.BenchError):
        power.annotation_figures(report)


# POWER FROM A VCD
# One inverter whose input toggles every 20 ns for 1 us, so its output net makes 5e7 transitions
# a second into the 5 fF output load: 0.5 C V^2 D = 0.18 uW of switching power.
NETLIST = """module touqgen_ctrl (clk_ctl, a, y);
  input clk_ctl;
  input a;
  output y;
  sg13g2_inv_1 inverter (.A(a), .Y(y));
endmodule
"""


def inverter_vcd(scope="gates"):
    lines = ["$timescale 1ps $end", "$scope module controller_activity_tb $end", f"$scope module {scope} $end",
             "$var wire 1 ! clk_ctl $end", '$var wire 1 " a $end', "$var wire 1 # y $end",
             "$scope module inverter $end", "$var wire 1 $ A $end", "$var wire 1 % Y $end", "$upscope $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end",
             "#0", "$dumpvars", "0!", '0"', "1#", "0$", "1%", "$end"]
    for time in range(4000, 1_000_001, 4000):
        lines += [f"#{time}", f"{time // 4000 % 2}!"]
        if time % 20000 == 0:
            level = time // 20000 % 2
            lines += [f'{level}"', f"{1 - level}#", f"{level}$", f"{1 - level}%"]
    return "\n".join(lines) + "\n"


def liberty():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / power.LIBERTY


def inverter_report(folder, scope):
    (folder / "inverter.v").write_text(NETLIST)
    (folder / "activity.vcd").write_text(inverter_vcd(scope))
    return power.power_report(folder, "sta", liberty(), folder / "inverter.v", 125.0,
                              "read_vcd -scope controller_activity_tb/gates activity.vcd\nreport_activity_annotation")


def test_switching_power_follows_the_vcd_toggles(tmp_path):
    assert shutil.which("sta") and liberty().exists(), "OpenSTA and the kit's Liberty are needed"
    report = inverter_report(tmp_path, "gates")
    assert power.annotation_figures(report)["annotated"] == 5
    switching_w = float(next(line.split()[2] for line in report.splitlines() if line.startswith("Total")))
    assert switching_w == pytest.approx(0.5 * 5e-15 * 1.2 ** 2 * 5e7, rel=0.02)
    assert power.controller_figures(report, 125.0)["controller_mw"] > switching_w * 1e3


def test_a_vcd_from_another_scope_fails(tmp_path):
    assert shutil.which("sta") and liberty().exists(), "OpenSTA and the kit's Liberty are needed"
    with pytest.raises(power.BenchError):
        power.annotation_figures(inverter_report(tmp_path, "reference"))
