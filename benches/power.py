#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import initial_conditions  # noqa: E402
from touqgen import measure  # noqa: E402
from touqgen.line import LineError, find_codes, stdcell_library  # noqa: E402
from touqgen.spice import ROOT, SimulationError, corner_from_env, figures_from_log, read_wrdata, run_deck  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "bbpd", "tap_sampler", "averager",
         "comparator", "bias", "div4", "loss_detector"]
PARENTS = ["delay_line", "duty_detector", "touqgen"]
WAVES = [f"v(xtop.tap{k})" for k in range(5)] + ["v(clk_ctl)"]
DECISIONS = ["up", "rise_0", "rise_1", "rise_2", "fall_0", "fall_1", "fall_2", "active", "duty_hi", "lost"]

SETTLE_CYCLES = 24          # input cycles before the window
WINDOW_CYCLES = 48          # a multiple of four, so whole clk_ctl cycles too
STEPS_PER_CYCLE = 64
EDGE_PS = 50
SOURCE_OHMS = 50

CONTROLLER_DIVIDER = 4     # clk_ctl is tap 0 divided by four
LOCK_LIMIT_CYCLES = 3000    # controller cycles allowed for the first lock
HELD_CYCLES = 256           # locked cycles before the activity window
ACTIVITY_CYCLES = 4096      # locked controller cycles in the activity window
# The former figure for comparison: every net but the clock makes 0.1 transitions a clock cycle.
FLAT_ACTIVITY = 0.1
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY_VDD = 1.2
ACTIVITY_BENCH = ROOT / "benches" / "controller_activity_tb.sv"
ANALOG_MODEL = ROOT / "tests" / "logic" / "analog_model.sv"


class BenchError(RuntimeError):
    pass


# ANALOG DECK
def deck(corner, fin_mhz, coarse, fine):
    period = 1e-6 / fin_mhz
    edge = EDGE_PS * 1e-12
    start = SETTLE_CYCLES * period
    middle = start + WINDOW_CYCLES // 2 * period
    stop = start + WINDOW_CYCLES * period
    codes = {f"coarse_{k}": (coarse >> k) & 1 for k in range(5)}
    codes.update({f"fine_{k}": (fine >> k) & 1 for k in range(8)})
    codes.update({f"dcc_pu_{k}": 0 for k in range(7)})
    codes.update({f"dcc_pd_{k}": 0 for k in range(7)})
    controls = {"rst_n": 1, "en": 1, "chop": 0, "lost_clear": 0}
    levels = dict(controls, **codes)
    top_ports = ("clk_in rst_n clk_0 clk_90 clk_180 clk_270 clk_ctl " + " ".join(DECISIONS[:-1])
                 + " lost lost_clear chop en " + " ".join(codes) + " vdd 0")
    sources = "\n".join(f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items())
    loads = "\n".join(f"xload_{name} load_{name} {name} vcontroller 0 sg13g2_buf_1" for name in DECISIONS)
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in PARENTS)
    conditions = "\n".join(initial_conditions(corner.vdd))

    return f"""touqgen supply power at the lock codes, {corner.name}, {fin_mhz:g} MHz
.include {corner.header}
.include {corner.netlist}
{includes}
.include {stdcell_library()}

* SUPPLIES
* The controller's input buffers have their own supply, so vsupply carries the analog IP alone.
vsupply vdd 0 {{vdd}}
vcontroller vcontroller 0 {{vdd}}

* INPUT CLOCK
vclock source 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})
rsource source clk_in {SOURCE_OHMS}

* STATIC CODES AND CONTROLS
{sources}

* DESIGN AND LOADS
xtop {top_ports} touqgen
cload0 clk_0 0 40f
cload90 clk_90 0 40f
cload180 clk_180 0 40f
cload270 clk_270 0 40f
{loads}
xload_clk_ctl load_clk_ctl clk_ctl vcontroller 0 sg13g2_buf_4 ; clock tree root

* PRESET AVERAGERS
{conditions}

.option method=trap
.save i(vsupply) {" ".join(WAVES)}
.tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g} 0 {period / STEPS_PER_CYCLE:.4g}
.meas tran supply_current avg i(vsupply) from={start:.6g} to={stop:.6g}
.meas tran first_half avg i(vsupply) from={start:.6g} to={middle:.6g}
.meas tran second_half avg i(vsupply) from={middle:.6g} to={stop:.6g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt {" ".join(WAVES)}
.endc
.end
"""


def analog_power(corner, fin_mhz, coarse, fine):
    log = run_deck(deck(corner, fin_mhz, coarse, fine), corner.folder, "power")
    found = figures_from_log(log)
    missing = [name for name in ("supply_current", "first_half", "second_half") if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {log}")
    current = found["supply_current"]

    # A dead divider or a line off its lock would still give a power figure, so both are checked.
    period = 1e-6 / fin_mhz
    waves = read_wrdata(corner.folder / "power.txt", required=["time"] + WAVES)
    late = SETTLE_CYCLES * period
    rises = []
    for wave in WAVES:
        edges = measure.edge_times(waves["time"], waves[wave], corner.vdd / 2, "rise", 0.1 * corner.vdd)
        rises.append(edges[edges > late])
    ratio = measure.period(rises[-1]) / (4 * period)
    if abs(ratio - 1) > 0.01:
        raise BenchError(f"clk_ctl runs at {ratio:.3f} of a quarter of the input, see {log}")

    # Each stage is near a quarter period, so its edges pair up without doubt.
    line_delay = sum(float(np.mean(measure.phase_errors(rises[k], rises[k + 1])[1])) for k in range(4))
    if abs(line_delay - period) > period / 8:
        raise BenchError(f"line delay {line_delay * 1e12:.1f} ps is far from the period at the lock codes")
    drift = (found["second_half"] - found["first_half"]) / current * 100
    return dict(analog_mw=-current * corner.vdd * 1e3, line_error_ps=(line_delay - period) * 1e12,
                window_drift_pct=drift)


# CONTROLLER
# The controller figure is an estimate. Yosys maps the RTL to the typical Liberty, and OpenSTA
# reports the power of that netlist with the activity of a locked run. The netlist is simulated in
# Icarus with the kit's cell models around the logic testbench's behavioural analog model, and the
# toggles of every pin over ACTIVITY_CYCLES locked cycles are read from the VCD. There is no placed
# or routed netlist, so wires and the clock tree are missing. The clk_ctl pins' own load is added
# as C V^2 f, because an input port has no driver to carry it.
def controller_power(folder, fin_mhz):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = kit / "lib" / LIBERTY
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    controller_mhz = fin_mhz / CONTROLLER_DIVIDER
    netlist = synthesize(folder, liberty, sources)

    # LOCKED RUN
    cell_models = [kit / "verilog" / "sg13g2_stdcell.v", kit / "verilog" / "sg13g2_udp.v"]
    run_tool(["iverilog", "-g2012", "-o", "activity.vvp", str(ACTIVITY_BENCH), str(ANALOG_MODEL)]
             + [str(path) for path in sources] + ["touqgen_ctrl_gates.v"] + [str(path) for path in cell_models],
             folder, "iverilog")
    run = run_tool(["vvp", "-n", "activity.vvp", f"+fin_mhz={fin_mhz:g}", f"+lock_limit={LOCK_LIMIT_CYCLES}",
                    f"+settle_cycles={HELD_CYCLES}", f"+dump_cycles={ACTIVITY_CYCLES}", "+dump_file=activity.vcd"],
                   folder, "activity")
    figures = run_figures(run)

    # POWER
    report = power_report(folder, "sta_run", liberty, netlist, controller_mhz,
                          "read_vcd -scope controller_activity_tb/gates activity.vcd\nreport_activity_annotation")
    figures["controller_pins_annotated"] = annotation_figures(report)["annotated"]
    figures.update(controller_figures(report, controller_mhz))

    flat = power_report(folder, "sta_flat", liberty, netlist, controller_mhz,
                        f"set_power_activity -global -activity {FLAT_ACTIVITY} -duty 0.5")
    figures["controller_flat_activity_mw"] = controller_figures(flat, controller_mhz)["controller_mw"]
    return figures


def power_report(folder, name, liberty, netlist, controller_mhz, activity):
    script = f"""read_liberty {liberty}
read_verilog {netlist}
link_design touqgen_ctrl
create_clock -name clk_ctl -period {1e3 / controller_mhz:.4f} [get_ports clk_ctl]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
{activity}
report_power -digits 6
report_net -digits 6 clk_ctl
"""
    return run_tool(["sta", "-no_init", "-exit", write(folder / f"{name}.tcl", script)], folder, name)


def synthesize(folder, liberty, sources):
    # The gates copy is renamed so that the RTL can run beside it in the same simulation.
    netlist = folder / "touqgen_ctrl.v"
    write(folder / "synth.ys", f"""read_liberty -lib {liberty}
read_slang -D SYNTHESIS {" ".join(str(path) for path in sources)} --top touqgen_ctrl
hierarchy -check -top touqgen_ctrl
synth -flatten -top touqgen_ctrl
dfflibmap -liberty {liberty}
abc -liberty {liberty}
setundef -zero
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
rename touqgen_ctrl touqgen_ctrl_gates
write_verilog -noattr -noexpr -nohex -nodec {folder / "touqgen_ctrl_gates.v"}
""")
    run_tool(["yosys", "-q", "-l", "synth.log", "synth.ys"], folder, "yosys")
    return netlist


def write(path, text):
    path.write_text(text)
    return path.name


def read_figures(text, names):
    """Integer figures printed as NAME = VALUE, each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} is {'missing from' if not found else 'repeated in'} the activity run's output")
        figures[name] = int(found[0])
    return figures


def run_figures(text):
    """Checks the locked run that gives the activity and returns its figures."""
    run = read_figures(text, ["lock_cycle", "dump_cycles", "held_cycles", "fine_span", "mismatches", "unknown_cycles"])
    if run["lock_cycle"] < 0:
        raise BenchError("the gate-level controller did not lock in the activity run")
    if run["mismatches"] or run["unknown_cycles"]:
        raise BenchError(f"the gate-level controller left the RTL in {run['mismatches']} cycles "
                         f"and was unknown in {run['unknown_cycles']}")
    if run["dump_cycles"] <= 0 or run["held_cycles"] != run["dump_cycles"] + HELD_CYCLES:
        raise BenchError(f"lock held for {run['held_cycles']} of {run['dump_cycles'] + HELD_CYCLES} cycles in the activity run")
    return dict(controller_lock_cycle=run["lock_cycle"], controller_activity_cycles=run["dump_cycles"],
                controller_fine_span=run["fine_span"])


def annotation_figures(report):
    """Pins annotated from the VCD in OpenSTA's report_activity_annotation. Every pin must be."""
    if re.search(r"^Warning.*\bvcd\b", report, re.M | re.I):
        raise BenchError("OpenSTA warned about the VCD")
    annotated = re.findall(r"^vcd\s+(\d+)\s*$", report, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise BenchError("no activity annotation in the OpenSTA report")
    if int(annotated[0]) == 0 or int(unannotated[0]) != 0:
        raise BenchError(f"{unannotated[0]} pins have no activity from the VCD, {annotated[0]} have")
    return dict(annotated=int(annotated[0]), unannotated=0)


def controller_figures(report, controller_mhz):
    """Controller power in mW from OpenSTA's report_power and report_net of the clock."""
    number = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
    total = re.search(rf"^Total(?:\s+{number}){{3}}\s+({number})\s", report, re.M)
    clock = re.search(rf"^\s*Total capacitance:\s*({number})(?:-({number}))?\s*$", report, re.M)
    if not total or not clock:
        raise BenchError("no total power or clock capacitance in the OpenSTA report")
    cells_w = float(total.group(1))
    clock_pf = float(clock.group(2) or clock.group(1))
    clock_mw = clock_pf * 1e-12 * LIBERTY_VDD ** 2 * controller_mhz * 1e6 * 1e3
    return dict(controller_mw=cells_w * 1e3 + clock_mw, controller_clock_mw=clock_mw)


def run_tool(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name} failed, see {folder / f'{name}.log'}")
    return text


def main():
    corner = corner_from_env(cells=CELLS)
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ", "600"))
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        coarse, fine = find_codes(1e6 / fin_mhz, corner=corner, name="power_codes")[:2]
        print(f"lock codes at {fin_mhz:g} MHz: coarse {coarse}, fine {fine}")
        figures = analog_power(corner, fin_mhz, coarse, fine)
        figures.update(controller_power(corner.folder / "controller", fin_mhz))
    except (SimulationError, LineError, BenchError, measure.MeasurementError, OSError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1

    figures["total_mw"] = figures["analog_mw"] + figures["controller_mw"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"analog_mw is the transistor supply at the lock codes. controller_mw is an estimate from the "
          f"synthesized netlist, typical Liberty, with the activity of {ACTIVITY_CYCLES} locked cycles "
          f"simulated in Icarus, without wires or clock tree. controller_flat_activity_mw is the "
          f"same netlist at a flat activity of {FLAT_ACTIVITY}, for comparison, and is not counted.")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    print(f"cpu time {cpu:.0f} s at {corner.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
