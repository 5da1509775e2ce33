#!/usr/bin/env python3
import csv
import os
import re
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from touqgen import cosim, loop_step, measure, model_bench, rtl_loop  # noqa: E402
from touqgen import line as line_bench  # noqa: E402
from touqgen.line import FINE_TOP, RAMP_NS, LineError  # noqa: E402
from touqgen.measure import MeasurementError  # noqa: E402
from touqgen.model import Line, LoopParameters, ModelError  # noqa: E402
from touqgen.spice import ROOT, SimulationError, corner_from_env, run_deck  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "bbpd", "tap_sampler", "averager", "comparator",
         "bias", "div4", "loss_detector"]
PARENTS = ["delay_line", "duty_detector", "touqgen"]

MINIMUM_STEPS = 10         # initial phase error the run must carry, in top-level fine steps
MAX_CYCLES = 130           # controller cycles at most; a run stops once lock has been held
TOP_CYCLES = 12            # input cycles of each fixed-code run; the receiver settles within eight
TOP_SPAN = 48              # fine codes between the two fixed-code runs
RESET_NS = 2.0
MODEL_CYCLES = 80          # controller cycles of the modelled step
HOST_CYCLES = 11           # controller cycles from the start to the load of the preset
REFERENCE_CYCLES = 10
RELOAD_CYCLES = 8          # controller cycles from a change of the preset fine code to the phase step
STEP_CYCLES = 19           # controller cycles of the reference run's phase step; the later crossing came by cycle 15
STEP_OFFSET = 12           # fine codes of the reference run's phase step, from the lock code

# With a largest time step of a 50th of a period the top level at fixed codes reads a tap 4
# error spread of 6.9 ps peak to peak at fast, 450 MHz, and 0.02 ps with a 100th.
STEPS_PER_PERIOD = 100

# Every corner runs the behavioural settling run and ten reference cycles on transistors, which
# keeps the sign-off within 45 minutes on 8 cores. The whole transistor settling runs, with the
# search, took typ 13.6 and 12.8, slow 12.8 and 18.8, fast 15.4 and 13.7 CPU minutes at 450 and
# 600 MHz on a loaded machine, and run as make loop-full.
SUBSTITUTED: set[tuple[str, int]] = {(corner, fin) for corner in ("typ", "slow", "fast") for fin in (450, 600)}

SWEEPS: dict[Path, list] = {}  # line sweep of each run folder
EDGE_SKIP = 1.25           # input periods left out after each code update


# HIERARCHY FOR .IC
def subckt_body(name: str) -> tuple[list[str], list[list[str]]]:
    """Ports and device or instance lines (as node lists) of a subcircuit in circuits/."""
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    ports, lines, inside = [], [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append([word for word in words if "=" not in word])
    if not ports:
        raise SimulationError(f"no subckt {name} in circuits/{name}.spice")
    return ports, lines


def instances_of(parent: str, child: str) -> list[tuple[str, list[str]]]:
    """Instance names of child inside parent, with their node lists."""
    _, lines = subckt_body(parent)
    return [(words[0], words[1:-1]) for words in lines
            if words[0].lower().startswith("x") and words[-1] == child]


def averager_nodes() -> list[str]:
    """Internal nodes of the averager, which the deck presets to mid-supply."""
    ports, lines = subckt_body("averager")
    internal = set()
    for words in lines:
        kind = words[0][0].lower()
        internal.update(words[1:-1] if kind == "x" else words[1:3])
    return sorted(node for node in internal if node not in ports and node not in ("vdd", "vss", "0"))


def initial_conditions(vdd: float) -> list[str]:
    """Averagers and the comparator reference start at mid-supply, their value at 50 % duty."""
    lines = []
    inner = averager_nodes()
    paths = []
    for name, nodes in instances_of("touqgen", "averager"):
        paths.append(f"xtop.{name}")
        lines.append(f".ic v(xtop.{nodes[1]})={vdd / 2:.4g}")
    for detector, _ in instances_of("touqgen", "duty_detector"):
        for name, nodes in instances_of("duty_detector", "averager"):
            paths.append(f"xtop.{detector}.{name}")
            lines.append(f".ic v(xtop.{detector}.{nodes[1]})={vdd / 2:.4g}")
        for name, nodes in instances_of("duty_detector", "bias"):
            lines.append(f".ic v(xtop.{detector}.{nodes[1]})={vdd / 2:.4g}")
    for path in paths:
        lines += [f".ic v({path}.{node})={vdd / 2:.4g}" for node in inner]
    return lines


# RAMPED START
# Both decks start from a supply that ramps up from zero, as the line bench does, so that the
# switched-off coarse plates start where they run. From an operating point at full supply the
# slow corner's line at coarse 0 read up to 63 ps off its running delay after six input cycles, and
# 3 ps after forty. The receiver's bias nodes charge their hold caps from microamps, so every
# receiver node starts at its value in an operating point at full supply. Its period still moves
# by up to 23 ps over the first five input cycles at slow, which the fixed-code runs wait out.
def receiver_bias(corner, fin_mhz: float, coarse: int, fine: int) -> list[str]:
    """.ic lines for every receiver node, at its value in an operating point at full supply."""
    text = top_level_deck(corner, fin_mhz, coarse, [fine], bias=None)
    log = run_deck(text, corner.folder, "receiver_bias").read_text(errors="replace")
    values = {name: float(value) for name, value in
              re.findall(r"^(xtop\.xreceiver\.\S+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
    if not values:
        raise SimulationError(f"no receiver node in the operating point of {corner.folder / 'receiver_bias.log'}")
    vdd = corner.vdd
    return [f".ic v({name})={value:.6g}" for name, value in sorted(values.items())
            if -0.05 * vdd < value < 1.05 * vdd]


# DECK
def deck(corner, fin_mhz: float, coarse: int, fine: int, stop: float, vcd: str, data: str, bias: list[str],
         step: tuple[float, int] | None = None) -> str:
    """The closed loop from preset codes, stopped once the wrapper reports lock held.

    With a step (time in s, fine code) the preset fine code changes at that time, and the
    bench host loads it as a phase step.
    """
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    edge = 40e-12
    codes = ([f"coarse_{k}" for k in range(5)] + [f"fine_{k}" for k in range(8)]
             + [f"dcc_pu_{k}" for k in range(7)] + [f"dcc_pd_{k}" for k in range(7)])
    decisions = ["up"] + [f"rise_{k}" for k in range(3)] + [f"fall_{k}" for k in range(3)] \
        + ["active", "duty_hi", "lost"]
    top_ports = ("clk_in rst_n clk_0 clk_90 clk_180 clk_270 clk_ctl " + " ".join(decisions[:-1])
                 + " lost lost_clear chop vdd " + " ".join(codes) + " vdd 0")

    inputs = dict(cosim.preset_pins(coarse, fine), clk_ctl="d_clk_ctl", rst_n="d_rst_n")
    inputs.update({pin: f"d_{pin}" for pin in decisions})
    step_lines = ""
    if step is not None:
        when, later = step
        for k in range(8):
            before, after = (fine >> k) & 1, (later >> k) & 1
            if before != after:
                inputs[f"preset_fine_{k}"] = "d_step_rise" if after else "d_step_fall"
        step_lines = (f"vstep_rise step_rise 0 pwl(0 0 {when:.6g} 0 {when + 50e-12:.6g} {vdd:.4g})\n"
                      f"vstep_fall step_fall 0 pwl(0 {vdd:.4g} {when:.6g} {vdd:.4g} {when + 50e-12:.6g} 0)\n"
                      "astep [step_rise step_fall] [d_step_rise d_step_fall] decision")
    outputs = {pin: f"d_{pin}" for pin in codes + ["lost_clear", "chop", "locked", "held", "preset_done"]}
    analog = codes + ["lost_clear", "chop"]
    recorded = ["d_clk_ctl", "d_rst_n", "d_up", "d_locked", "d_preset_done", "d_held"] \
        + [f"d_{pin}" for pin in codes]
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in PARENTS)
    netlist = f".include {corner.netlist}" if corner.netlist else ""

    return f"""touqgen closed loop on transistors, {corner.name}, {fin_mhz:g} MHz
.include {corner.header}
{netlist}
{includes}

* SUPPLY AND INPUT
vsupply vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})
vclock source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge:.6g} {period:.6g})
rsource source clk_in 50
vreset rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})

* DESIGN AND LOADS
xtop {top_ports} touqgen
cload0 clk_0 0 40f
cload90 clk_90 0 40f
cload180 clk_180 0 40f
cload270 clk_270 0 40f

* CONTROLLER
.model decision adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)
.model driver dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise=50p t_fall=50p)
adecisions [clk_ctl rst_n {" ".join(decisions)}] [d_clk_ctl d_rst_n {" ".join("d_" + pin for pin in decisions)}] decision
{cosim.controller_lines(inputs, outputs, delay="100p")}
adrivers [{" ".join("d_" + pin for pin in analog)}] [{" ".join(analog)}] driver
aheld [d_held] [held] driver
{step_lines}

* PRESET AVERAGERS AND RECEIVER BIAS
{chr(10).join(initial_conditions(vdd) + bias)}

.option method=trap
.save v(xtop.tap0) v(xtop.tap4) v(clk_0) v(clk_90) v(clk_180) v(clk_270) v(held)
.tran {period / STEPS_PER_PERIOD:.4g} {stop:.6g} 0 {period / STEPS_PER_PERIOD:.4g}
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present,
* which more than doubles the time points. xtrtol keeps the analog benches' default.
set xtrtol=7
stop when v(held) > {vdd / 2:.4g}
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(xtop.tap0) v(xtop.tap4) v(clk_0) v(clk_90) v(clk_180) v(clk_270)
eprvcd {" ".join(recorded)} > {vcd}
.endc
.end
"""


# PRESET CODES ON THE TOP LEVEL
def top_level_deck(corner, fin_mhz: float, coarse: int, fines: list[int], bias: list[str] | None) -> str:
    """Line delay of the whole top level, codes held by sources, at each of the given fine codes.

    With no bias lines the deck only prints an operating point at full supply, from which
    receiver_bias takes them.
    """
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    edge = 40e-12
    codes = ([f"coarse_{k}" for k in range(5)] + [f"fine_{k}" for k in range(8)]
             + [f"dcc_pu_{k}" for k in range(7)] + [f"dcc_pd_{k}" for k in range(7)])
    decisions = ["up"] + [f"rise_{k}" for k in range(3)] + [f"fall_{k}" for k in range(3)] + ["active", "duty_hi"]
    top_ports = ("clk_in vdd clk_0 clk_90 clk_180 clk_270 clk_ctl " + " ".join(decisions)
                 + " lost 0 0 vdd " + " ".join(codes) + " vdd 0")
    netlist = f".include {corner.netlist}" if corner.netlist else ""
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in PARENTS)
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in codes)
    steps = ["op", "print all"] if bias is None else []
    supply = "{vdd}" if bias is None else f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    for index, fine in enumerate(fines if bias is not None else []):
        levels = [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(8)]
        steps += [f"alter v{pin} dc = {vdd * level:g}" for pin, level in zip(codes, levels)]
        steps += [f"tran {period / STEPS_PER_PERIOD:.4g} {TOP_CYCLES * period:.6g} 0 {period / STEPS_PER_PERIOD:.4g}",
                  f"wrdata top_line{index}.txt v(xtop.tap0) v(xtop.tap4)",
                  "destroy all"]
    return f"""touqgen top level with fixed codes, {corner.name}, {fin_mhz:g} MHz
.include {corner.header}
{netlist}
{includes}
vsupply vdd 0 {supply}
vclock source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge:.6g} {period:.6g})
rsource source clk_in 50
{sources}
xtop {top_ports} touqgen
cload0 clk_0 0 40f
cload90 clk_90 0 40f
cload180 clk_180 0 40f
cload270 clk_270 0 40f
{chr(10).join(initial_conditions(vdd) + (bias or []))}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""


def settled_error(path: Path, vdd: float) -> float:
    """Mean tap4 less tap0 rising-edge error over the last three cycles of a fixed-code run."""
    table = measure.read_wrdata(path, required=("time", "v(xtop.tap0)", "v(xtop.tap4)"))
    tap0 = measure.edge_times(table["time"], table["v(xtop.tap0)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    tap4 = measure.edge_times(table["time"], table["v(xtop.tap4)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    _, errors = measure.phase_errors(tap0, tap4[-3:])
    return float(np.mean(errors))


def fine_pair(fine: int) -> list[int]:
    """Two fine codes TOP_SPAN apart around a guess, kept inside the fine range."""
    low = min(max(0, fine - TOP_SPAN // 2), FINE_TOP - TOP_SPAN)
    return [low, low + TOP_SPAN]


def top_level_delays(corner, fin_mhz: float, coarse: int, fines: list[int], bias: list[str], name: str) -> list[float]:
    """Settled top-level line delay in s at each fine code, from one deck of fixed-code runs."""
    target = 1e-6 / fin_mhz
    run_deck(top_level_deck(corner, fin_mhz, coarse, fines, bias), corner.folder, name)
    return [target + settled_error(corner.folder / f"top_line{index}.txt", corner.vdd) for index in range(len(fines))]


def lock_code(corner, fin_mhz: float, coarse: int, fine: int, coarse_in_fine: float,
              bias: list[str]) -> tuple[int, int, float]:
    """The top level's lock code and its fine step in s, refined from a guess by fixed-code runs.

    The top level's taps carry more load than the line bench's, so the guess is refined on the
    whole top level. Two fine codes are simulated at a coarse code and the lock code is
    interpolated between them. A lock code beyond their reach is refined by one fixed-code run
    at a time, on the fine step of the pair.
    """
    target = 1e-6 / fin_mhz
    low, high = fine_pair(fine)
    low_delay, high_delay = top_level_delays(corner, fin_mhz, coarse, [low, high], bias, "top_codes0")
    if not high_delay > low_delay:
        raise SimulationError(f"fine code does not lengthen the top-level line at coarse {coarse}")
    step = (high_delay - low_delay) / (high - low)
    found = low + (target - low_delay) / step
    print(f"top level at coarse {coarse}: line {low_delay * 1e12:.1f} ps at fine {low}, "
          f"{high_delay * 1e12:.1f} ps at fine {high}, lock near fine {found:.1f}")
    done, coarse, fine = loop_step.next_trial(coarse, found, low, high, coarse_in_fine)
    for attempt in range(1, 4):
        if done:
            return coarse, fine, step
        delay, = top_level_delays(corner, fin_mhz, coarse, [fine], bias, f"top_codes{attempt}")
        found = fine + (target - delay) / step
        print(f"top level at coarse {coarse}: line {delay * 1e12:.1f} ps at fine {fine}, lock near fine {found:.1f}")
        done, coarse, fine = loop_step.next_trial(coarse, found, fine, fine, coarse_in_fine)
    if done:
        return coarse, fine, step
    raise SimulationError(f"no top-level lock code found in four tries, last near coarse {coarse}, fine {fine}")


# MODEL
def corner_table(corner) -> list[tuple[int, int, float]]:
    """Line delay in ps at the model bench's code points, from a line sweep in this run's folder."""
    if corner.folder not in SWEEPS:
        found = line_bench.sweep(model_bench.NOMINAL_POINTS, corner, "line_nominal")
        SWEEPS[corner.folder] = [(point.coarse, point.fine, value * 1e12) for point, value in found.items()]
    return SWEEPS[corner.folder]


def corner_line(corner, period: float):
    """The model's line fitted to the line bench at this corner, as the model bench fits it."""
    coarse, fine, delay = (np.array(column, dtype=float) for column in zip(*corner_table(corner)))
    fitted, residual = model_bench.fit_line(coarse, fine, delay)
    print(f"line fit: {fitted.offset_ps:.1f} ps + {fitted.coarse_step_ps:.2f} ps a coarse code "
          f"+ {fitted.fine_step_ps:.3f} ps a fine code, worst residual {residual:.1f} ps (schematic)")
    return fitted


def anchored(fitted: Line, coarse: int, fine: float, period: float) -> Line:
    """The fitted line moved so that the given (possibly fractional) code gives one period.

    The fitted steps are kept.
    """
    shift = period * 1e12 - fitted.delay_ps(coarse, fine)
    print(f"model line offset moved by {shift:+.1f} ps to lock at coarse {coarse}, fine {fine:.2f}")
    return replace(fitted, offset_ps=fitted.offset_ps + shift)


def modelled_step(fitted: Line, fin_mhz: float, coarse: int, fine: int, vdd: float, folder: Path) -> np.ndarray:
    """Phase error in s a controller cycle of the RTL closed around the loop model, cycle 0 first.

    Only the line and the phase detector act on a phase step, so the receiver, averager and
    comparator keep the model's defaults.
    """
    parameters = LoopParameters(line=fitted, vdd=vdd)
    _, error = rtl_loop.phase_step(parameters, fin_mhz * 1e6, coarse, fine, cosim.wrapper_parameter("PRESET_N"),
                                   0, MODEL_CYCLES, folder=folder)
    return error


# FIGURES
def preset_start(wires: dict, ctl: np.ndarray, coarse: int, fine: int, period: float, load: int = 0) -> int:
    """Index of the clk_ctl edge that loads the preset codes for the step, the first after the host's last command.

    `load` counts the host's loads from 0, the one after reset.
    """
    command = cosim.edges(wires["preset_done"])
    if command.size <= load:
        raise SimulationError(f"the bench host issued track-from-preset {command.size} times, load {load} expected")
    after = np.flatnonzero(ctl > command[load])
    if after.size == 0:
        raise SimulationError("the run ends at the track command")
    start = int(after[0])
    live = ctl[start:start + 1] + 2 * period
    found = (int(cosim.code_at(wires, "coarse", 5, live)[0]), int(cosim.code_at(wires, "fine", 8, live)[0]))
    if found != (coarse, fine):
        raise SimulationError(f"the preset codes ({coarse}, {fine}) were not loaded; the line held {found}")
    return start


def transistor_edges(folder: Path, vdd: float) -> tuple[dict, np.ndarray, np.ndarray, np.ndarray]:
    """Wires of the controller, clk_ctl rising edges and tap 0 and tap 4 rising edges of a transistor run."""
    wires = {name.removeprefix("d_"): wire for name, wire in cosim.read_vcd(folder / "loop.vcd").items()}
    ctl = cosim.edges(wires["clk_ctl"])
    if ctl.size < 10:
        raise SimulationError(f"clk_ctl has {ctl.size} rising edges; the divider did not run")
    table = measure.read_wrdata(folder / "loop.txt", required=("time", "v(xtop.tap0)", "v(xtop.tap4)"))
    time = table["time"]
    tap0 = measure.edge_times(time, table["v(xtop.tap0)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    tap4 = measure.edge_times(time, table["v(xtop.tap4)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    return wires, ctl, tap0, tap4


def behavioural_edges(folder: Path, vdd: float) -> tuple[dict, np.ndarray, np.ndarray, np.ndarray]:
    """The same from a behavioural run, with the tap edges read from the analog ramps."""
    wires = cosim.read_vcd(folder / "loop.vcd")
    ctl = cosim.edges(wires["d_ctl"])
    if ctl.size < 10:
        raise SimulationError(f"clk_ctl has {ctl.size} rising edges in the behavioural run")
    table = measure.read_wrdata(folder / "taps.txt", required=("time", "v(tap0)", "v(tap4)"))
    tap0 = measure.edge_times(table["time"], table["v(tap0)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    tap4 = measure.edge_times(table["time"], table["v(tap4)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    return wires, ctl, tap0, tap4


def step_record(wires: dict, ctl: np.ndarray, tap0: np.ndarray, tap4: np.ndarray, coarse: int, fine: int,
                period: float, load: int = 0) -> tuple[dict, dict]:
    """Codes each controller cycle and tap 4 phase errors, from the cycle that loads the preset on."""
    live = ctl + 2 * period
    start = preset_start(wires, ctl, coarse, fine, period, load)
    codes = dict(
        time=ctl[start:],
        coarse=cosim.code_at(wires, "coarse", 5, live[start:]),
        fine=cosim.code_at(wires, "fine", 8, live[start:]),
        duty=cosim.code_at(wires, "dcc_pu", 7, live[start:]) - cosim.code_at(wires, "dcc_pd", 7, live[start:]),
        locked=cosim.level_at(wires["locked"], live[start:]),
        held=cosim.level_at(wires["held"], live[start:]),
    )
    if tap4.size == 0 or tap4[-1] < ctl[-1] - 4 * period:
        last = f"{tap4[-1] * 1e9:.1f} ns" if tap4.size else "never"
        raise MeasurementError(f"tap 4 stopped toggling (last rising edge {last}, run ends at {ctl[-1] * 1e9:.1f} ns), "
                               f"so the line swallows its pulses; locked = 0")
    times, errors = measure.phase_errors(tap0[tap0 > ctl[start] - period], tap4[tap4 > ctl[start]])
    return codes, dict(time=times, error=errors)


def lock_index(codes: dict) -> int | None:
    """Cycle from the preset at which `locked` last rose, or None."""
    locked = codes["locked"] == 1
    rises = np.flatnonzero(locked & ~np.concatenate(([False], locked[:-1])))
    return int(rises[-1]) if rises.size else None


def equilibrium_code(codes: dict, simulated: np.ndarray, fine_step: float) -> float:
    """Fine code at which the transistor loop's phase error is zero, from its locked hold.

    The mean code over the hold is corrected by the mean error over the same cycles, with the
    fine step in s.
    """
    first = lock_index(codes)
    if first is None:
        raise MeasurementError("the loop never locked, so it has no equilibrium code")
    count = min(simulated.size, codes["fine"].size)
    if count - first < 4:
        raise MeasurementError(f"the locked hold holds {count - first} cycles, at least 4 needed")
    hold = slice(first, count)
    return float(np.mean(codes["fine"][hold]) - np.mean(simulated[hold]) / fine_step)


def figures(codes: dict, errors: dict, simulated: np.ndarray, modelled: np.ndarray, fine_step: float) -> dict[str, float]:
    """Figures of a transistor run from its preset, with the model's step beside it."""
    result = dict(locked=float(bool(np.any(codes["held"] == 1)) and bool(codes["locked"][-1] == 1)))
    result["initial_error_steps"] = abs(simulated[0]) / fine_step
    result["model_error_pct"], compared = loop_step.model_error_pct(simulated, modelled)
    result["model_compared_cycles"] = compared + 1
    first = lock_index(codes)
    if first is not None:
        result["lock_cycles"] = float(first)
        start = codes["time"][first]
        held = errors["time"] > start
        if held.sum() >= 8:
            result["phase_error_ps"] = float(np.mean(errors["error"][held]) * 1e12)
            result["dither_pp_ps"] = measure.dither_pp(errors["time"], errors["error"], start=start) * 1e12
    return result


def save(folder: Path, codes: dict, errors: dict, simulated: np.ndarray, modelled: np.ndarray) -> None:
    with (folder / "lock_codes.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_s", "coarse", "fine", "duty", "locked"])
        for row in zip(codes["time"], codes["coarse"], codes["fine"], codes["duty"], codes["locked"]):
            writer.writerow([f"{row[0]:.6e}"] + [f"{value:g}" for value in row[1:]])
    with (folder / "lock_error.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_s", "error_ps"])
        for time, error in zip(errors["time"], errors["error"]):
            writer.writerow([f"{time:.6e}", f"{error * 1e12:.4f}"])
    with (folder / "step_response.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "run_ps", "model_ps"])
        for cycle in range(min(simulated.size, modelled.size)):
            writer.writerow([cycle, f"{simulated[cycle] * 1e12:.4f}", f"{modelled[cycle] * 1e12:.4f}"])


def cpu_minutes(before) -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime) / 60


def step_figures(folder: Path, records: tuple, fitted: Line, fin_mhz: float, coarse: int, preset: int, vdd: float,
                 fine_step: float) -> dict[str, float]:
    """Figures of a settling run and its model agreement, with the records saved for plotting."""
    period = 1e-6 / fin_mhz
    codes, errors = step_record(*records, coarse, preset, period)
    simulated = loop_step.cycle_errors(codes["time"], errors["time"], errors["error"], period, EDGE_SKIP)
    settled = equilibrium_code(codes, simulated, fitted.fine_step_ps * 1e-12)
    modelled = modelled_step(anchored(fitted, coarse, settled, period), fin_mhz, coarse, preset, vdd,
                             folder / "rtl_loop")
    found = figures(codes, errors, simulated, modelled, fine_step)
    save(folder, codes, errors, simulated, modelled)
    found["run_cycles"] = float(codes["time"].size)
    return found


def settling_run(corner, fitted: Line, fin_mhz: float) -> tuple[dict[str, float], float]:
    """Behavioural settling run: ramp stages fitted to this corner's line sweep, XSPICE detector and
    counters, and the Verilated controller, from a preset as far from its own lock code."""
    import behavioural_loop

    period = 1e-6 / fin_mhz
    folder = corner.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "code_table.csv"
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["coarse", "fine", "delay_ps"])
        writer.writerows(corner_table(corner))
    stage = behavioural_loop.fit_stage(table)
    coarse, fine = behavioural_loop.lock_codes(stage, period)
    preset = loop_step.preset_fine(fine)
    print(f"settling run: behavioural lock code coarse {coarse} fine {fine}; preset coarse {coarse} fine {preset}")
    models = "".join(f"osdi {behavioural_loop.MODELS / name}\n" for name in ("ramp_stage.osdi", "ramp_receiver.osdi"))
    stop = behavioural_loop.START_NS * 1e-9 + MAX_CYCLES * 4 * period
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(behavioural_loop.deck(stage, fin_mhz, 50, cosim.preset_pins(coarse, preset), stop, 1e-12, corner.vdd,
                                   stop_when_held=True), folder, "loop", extra_init=models)
    minutes = cpu_minutes(before)
    found = step_figures(folder, behavioural_edges(folder, corner.vdd), fitted, fin_mhz, coarse, preset, corner.vdd,
                         fitted.fine_step_ps * 1e-12)
    return found, minutes


def reference_run(corner, fitted: Line, fin_mhz: float, coarse: int, fine: int, fine_step: float,
                  bias: list[str]) -> dict[str, float]:
    """REFERENCE_CYCLES controller cycles of the transistor loop started at the top level's lock code,
    then a phase step loaded by the bench host, compared with the RTL closed around the model."""
    period = 1e-6 / fin_mhz
    cycle = 4 * period

    # The host takes the step's preset at the first clk_ctl edge after `when`, the one that ends
    # the tenth reference cycle, and the new codes go live three edges later. That is after
    # cycle 12, the last one whose code the reference cycles' corrections are checked on.
    when = (HOST_CYCLES + REFERENCE_CYCLES - 0.5) * cycle
    preset = loop_step.preset_fine(fine, STEP_OFFSET)
    stop = when + (RELOAD_CYCLES + STEP_CYCLES) * cycle
    run_deck(deck(corner, fin_mhz, coarse, fine, stop, "loop.vcd", "loop.txt", bias, step=(when, preset)),
             corner.folder, "loop")
    records = transistor_edges(corner.folder, corner.vdd)
    wires, ctl, tap0, tap4 = records

    # REFERENCE CYCLES
    codes, errors = step_record(*records, coarse, fine, period)
    cycles = codes["time"][:REFERENCE_CYCLES + 1]
    if cycles.size < REFERENCE_CYCLES + 1 or codes["fine"].size < REFERENCE_CYCLES + 3:
        raise MeasurementError(f"the reference run holds {cycles.size - 1} cycles after the preset, "
                               f"{REFERENCE_CYCLES} needed")
    if codes["time"][REFERENCE_CYCLES - 1] > when:
        raise MeasurementError("the phase step was loaded before the reference cycles ended")
    error = loop_step.cycle_errors(cycles, errors["time"], errors["error"], period, EDGE_SKIP)
    counts = loop_step.divider_counts(tap0, cycles)
    checked, wrong = loop_step.corrections(error, codes["fine"][:REFERENCE_CYCLES + 3], fine_step)
    print("reference cycles: tap 0 edges a cycle " + " ".join(f"{count:d}" for count in counts)
          + "; phase error ps " + " ".join(f"{value * 1e12:.1f}" for value in error)
          + "; fine codes " + " ".join(f"{value:.0f}" for value in codes["fine"][:REFERENCE_CYCLES + 3]))
    found = dict(reference_count_errors=float(np.count_nonzero(counts != 4)),
                 reference_corrections=float(checked), reference_wrong_corrections=float(wrong))

    # PHASE STEP
    # The model's line is anchored at the code where the reference cycles hold zero error.
    settled = float(np.mean(codes["fine"][:REFERENCE_CYCLES]) - np.mean(error) / (fitted.fine_step_ps * 1e-12))
    print(f"reference cycles hold zero error at fine {settled:.2f}; phase step from fine {preset}")
    step_codes, step_errors = step_record(*records, coarse, preset, period, load=1)
    simulated = loop_step.cycle_errors(step_codes["time"], step_errors["time"], step_errors["error"], period,
                                       EDGE_SKIP)
    modelled = modelled_step(anchored(fitted, coarse, settled, period), fin_mhz, coarse, preset, corner.vdd,
                             corner.folder / "rtl_loop")
    found["model_error_pct"], compared = loop_step.model_error_pct(simulated, modelled)
    found["model_compared_cycles"] = compared + 1
    found["step_initial_error_steps"] = abs(simulated[0]) / fine_step
    save(corner.folder, step_codes, step_errors, simulated, modelled)
    print("phase step: error ps " + " ".join(f"{value * 1e12:.1f}" for value in simulated)
          + "; model ps " + " ".join(f"{value * 1e12:.1f}" for value in modelled[:simulated.size])
          + "; fine codes " + " ".join(f"{value:.0f}" for value in step_codes["fine"]))
    return found


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "model"):
        print("usage: loop.py loop|model", file=sys.stderr)
        return 2
    if sys.argv[1] == "model":
        print("bench model is benches/model.py", file=sys.stderr)
        return 1

    corner = corner_from_env(cells=CELLS)
    folder = corner.folder
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ", "600"))
    period = 1e-6 / fin_mhz
    mode = os.environ.get("TOUQGEN_LOOP", "full" if (corner.name, round(fin_mhz)) not in SUBSTITUTED else "substitute")
    if mode not in ("full", "substitute"):
        print(f"TOUQGEN_LOOP must be full or substitute, not {mode}", file=sys.stderr)
        return 2
    window = cosim.wrapper_parameter("LOCK_WINDOW")
    hold = cosim.wrapper_parameter("HOLD_CYCLES")
    print(f"corner {corner.name}, {fin_mhz:g} MHz, schematic, {mode} run")
    print(f"bench host writes a lock window of {window} decisions (reset value 64); "
          f"a settling run stops once lock has been held for {hold} controller cycles, at most {MAX_CYCLES} cycles")

    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        fitted = corner_line(corner, period)
        coarse, fine = loop_step.table_codes(corner_table(corner), period * 1e12)
        print(f"line sweep codes coarse {coarse} fine {fine}")
        bias = receiver_bias(corner, fin_mhz, coarse, fine)
        coarse, fine, fine_step = lock_code(corner, fin_mhz, coarse, fine, fitted.coarse_in_fine, bias)
        print(f"top-level lock code coarse {coarse} fine {fine}, {fine_step * 1e12:.3f} ps a fine code")
        searched = cpu_minutes(start)

        if mode == "full":
            preset = loop_step.preset_fine(fine)
            print(f"preset coarse {coarse} fine {preset}")
            stop = RESET_NS * 1e-9 + MAX_CYCLES * 4 * period
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            run_deck(deck(corner, fin_mhz, coarse, preset, stop, "loop.vcd", "loop.txt", bias), folder, "loop")
            loop_minutes = cpu_minutes(before)
            found = step_figures(folder, transistor_edges(folder, corner.vdd), fitted, fin_mhz, coarse, preset,
                                 corner.vdd, fine_step)
            found["loop_cpu_minutes"] = loop_minutes
            origin = ("locked, lock_cycles, phase_error_ps, dither_pp_ps and initial_error_steps come from this "
                      "transistor settling run (schematic); model_error_pct compares its phase step with the RTL "
                      "closed around the loop model fitted at this corner, whose lock code is set to this run's "
                      "equilibrium code")
        else:
            # The settling run's stages are ideal ramps, so its dither and its agreement with the model
            # say nothing about the transistors. They carry the settling_ prefix. The model agreement
            # comes from the phase step that follows the reference cycles, and the dither stays
            # unmeasured in this mode.
            settled, settling_minutes = settling_run(corner, fitted, fin_mhz)
            found = {f"settling_{name}": value for name, value in settled.items()}
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            found.update(reference_run(corner, fitted, fin_mhz, coarse, fine, fine_step, bias))
            found["reference_cpu_minutes"] = cpu_minutes(before)
            found["settling_cpu_minutes"] = settling_minutes
            found["locked"] = float(found["settling_locked"] == 1 and found["reference_count_errors"] == 0
                                    and found["reference_corrections"] > 0
                                    and found["reference_wrong_corrections"] == 0)
            found["initial_error_steps"] = min(found["settling_initial_error_steps"], found["step_initial_error_steps"])
            origin = ("the settling_* figures come from the behavioural settling run (ramp stages fitted to this "
                      "corner's line sweep, XSPICE detector and counters, Verilated controller); the reference_* "
                      "figures come from ten controller cycles on transistors (schematic) started at the top "
                      "level's lock code; locked needs the settling run to lock and hold, and the reference cycles "
                      "to count four input edges a controller cycle and correct every error over one fine step "
                      "the right way; model_error_pct compares the phase step that the bench host loads after "
                      "the reference cycles, on the same transistor run, with the RTL closed around the loop "
                      "model fitted at this corner and anchored where the reference cycles hold zero error; "
                      "dither_pp_ps needs the whole transistor settling run (make loop-full)")
    except (SimulationError, LineError, ModelError, MeasurementError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    found["search_cpu_minutes"] = searched
    found["cpu_minutes"] = cpu_minutes(start)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(origin)
    if found["initial_error_steps"] < MINIMUM_STEPS:
        print(f"the preset carried {found['initial_error_steps']:.1f} fine steps of phase error, "
              f"fewer than {MINIMUM_STEPS}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
