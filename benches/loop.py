#!/usr/bin/env python3
import csv
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import cosim, measure  # noqa: E402
from touqgen.spice import ROOT, SimulationError, corner_from_env, run_deck  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "out_buffer", "sense_buffer", "bbpd", "tap_sampler", "averager",
         "comparator", "bias", "div4", "loss_detector"]
PARENTS = ["delay_line", "duty_detector", "touqgen"]

OFFSET_STEPS = 12          # preset fine code above the lock code, so the line starts long
CYCLES = 92                # controller cycles a run: lock after about 75, then held for 16 or more
TOP_CYCLES = 6             # input cycles of each fixed-code run, settled after three
RESET_NS = 2.0
SETTLED_CYCLES = 32         # input cycles over which the settled phase error is averaged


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


# DECK
def deck(corner, fin_mhz: float, coarse: int, fine: int, stop: float, vcd: str, data: str) -> str:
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
    outputs = {pin: f"d_{pin}" for pin in codes + ["lost_clear", "chop", "locked", "duty_fault", "preset_done"]}
    analog = codes + ["lost_clear", "chop"]
    recorded = ["d_clk_ctl", "d_up", "d_locked", "d_preset_done", "d_duty_fault"] \
        + [f"d_{pin}" for pin in codes]
    includes = "\n".join(f".include {ROOT / 'circuits' / f'{name}.spice'}" for name in PARENTS)
    netlist = f".include {corner.netlist}" if corner.netlist else ""

    return f"""touqgen closed loop on transistors, {corner.name}, {fin_mhz:g} MHz
.include {corner.header}
{netlist}
{includes}

* SUPPLY AND INPUT
vsupply vdd 0 {{vdd}}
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

* PRESET AVERAGERS
{chr(10).join(initial_conditions(vdd))}

.option method=trap
.save v(xtop.tap0) v(xtop.tap4) v(clk_0) v(clk_90) v(clk_180) v(clk_270)
.tran {period / 50:.4g} {stop:.6g} 0 {period / 50:.4g}
.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present,
* which more than doubles the time points. xtrtol keeps the analog benches' default.
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata {data} v(xtop.tap0) v(xtop.tap4) v(clk_0) v(clk_90) v(clk_180) v(clk_270)
eprvcd {" ".join(recorded)} > {vcd}
.endc
.end
"""


# PRESET CODES ON THE TOP LEVEL
def top_level_deck(corner, fin_mhz: float, coarse: int, fines: list[int]) -> str:
    """Line delay of the whole top level, codes held by sources, at each of the given fine codes."""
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
    steps = []
    for index, fine in enumerate(fines):
        levels = [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(8)]
        steps += [f"alter v{pin} dc = {vdd * level:g}" for pin, level in zip(codes, levels)]
        steps += [f"tran {period / 50:.4g} {TOP_CYCLES * period:.6g} 0 {period / 50:.4g}",
                  f"wrdata top_line{index}.txt v(xtop.tap0) v(xtop.tap4)",
                  "destroy all"]
    return f"""touqgen top level with fixed codes, {corner.name}, {fin_mhz:g} MHz
.include {corner.header}
{netlist}
{includes}
vsupply vdd 0 {{vdd}}
vclock source 0 pulse(0 {{vdd}} 0 {edge} {edge} {period / 2 - edge:.6g} {period:.6g})
rsource source clk_in 50
{sources}
xtop {top_ports} touqgen
cload0 clk_0 0 40f
cload90 clk_90 0 40f
cload180 clk_180 0 40f
cload270 clk_270 0 40f
{chr(10).join(initial_conditions(vdd))}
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


def lock_code(corner, fin_mhz: float, coarse: int, fine: int) -> tuple[int, int]:
    """The line bench's code refined on the top level, whose taps carry more load than that bench's.

    Two fine codes are simulated at a coarse code and the lock code is interpolated; a result
    near either end of the fine range moves the coarse code by one and tries again.
    """
    target = 1e-6 / fin_mhz
    for attempt in range(3):
        fines = [max(0, fine - 64), min(255, fine + 16)]
        run_deck(top_level_deck(corner, fin_mhz, coarse, fines), corner.folder, f"top_codes{attempt}")
        delays = [target + settled_error(corner.folder / f"top_line{index}.txt", corner.vdd)
                  for index in range(len(fines))]
        (low, low_delay), (high, high_delay) = zip(fines, delays)
        if not high_delay > low_delay:
            raise SimulationError(f"fine code does not lengthen the top-level line at coarse {coarse}")
        fine = round(low + (target - low_delay) * (high - low) / (high_delay - low_delay))
        print(f"top level at coarse {coarse}: line {low_delay * 1e12:.1f} ps at fine {low}, "
              f"{high_delay * 1e12:.1f} ps at fine {high}, lock near fine {fine}")
        if fine < 24:
            coarse, fine = coarse - 1, 160
        elif fine > 231:
            coarse, fine = coarse + 1, 96
        else:
            return coarse, fine
        if not 0 <= coarse <= 31:
            break
    raise SimulationError(f"no top-level lock code found near coarse {coarse}")


# FIGURES
def lock_transient(folder: Path, vdd: float, period: float) -> tuple[dict, dict]:
    wires = {name.removeprefix("d_"): wire for name, wire in cosim.read_vcd(folder / "loop.vcd").items()}
    ctl = cosim.edges(wires["clk_ctl"])
    if ctl.size < 10:
        raise SimulationError(f"clk_ctl has {ctl.size} rising edges; the divider did not run")
    codes = dict(
        time=ctl,
        coarse=cosim.code_at(wires, "coarse", 5, ctl),
        fine=cosim.code_at(wires, "fine", 8, ctl),
        duty=cosim.code_at(wires, "dcc_pu", 7, ctl) - cosim.code_at(wires, "dcc_pd", 7, ctl),
        locked=cosim.level_at(wires["locked"], ctl),
        done=cosim.level_at(wires["preset_done"], ctl),
    )

    table = measure.read_wrdata(folder / "loop.txt", required=("time", "v(xtop.tap0)", "v(xtop.tap4)"))
    time = table["time"]
    tap0 = measure.edge_times(time, table["v(xtop.tap0)"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    tap4 = measure.edge_times(time, table["v(xtop.tap4)"], vdd / 2, "rise", hysteresis=0.1 * vdd)

    # The cold sequence runs until the host's command, so errors count from two cycles after it.
    started = np.flatnonzero(codes["done"] == 1)
    if started.size == 0:
        raise SimulationError("the bench host never issued track-from-preset")
    start = codes["time"][started[0]] + 2 * 4 * period
    times, errors = measure.phase_errors(tap0[tap0 > start - period], tap4[tap4 > start])
    return codes, dict(time=times, error=errors)


def figures(codes: dict, errors: dict, period: float) -> dict[str, float]:
    locked = codes["locked"] == 1
    started = codes["time"][np.flatnonzero(codes["done"] == 1)[0]]
    result = dict(locked=float(locked[-1]))
    result["phase_error_ps"] = float(np.mean(errors["error"][-SETTLED_CYCLES:]) * 1e12)
    rises = np.flatnonzero(locked & ~np.concatenate(([False], locked[:-1])))
    if rises.size:
        first = codes["time"][rises[-1]]
        result["lock_cycles"] = float(round((first - started) / (4 * period)))
        if errors["time"][-1] > first + 8 * period:
            result["dither_pp_ps"] = measure.dither_pp(errors["time"], errors["error"], start=first) * 1e12
    return result


def save(folder: Path, codes: dict, errors: dict) -> None:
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


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "model"):
        print("usage: loop.py loop|model", file=sys.stderr)
        return 2
    if sys.argv[1] == "model":
        print("bench model is not built yet", file=sys.stderr)
        return 1

    from touqgen.line import LineError, find_codes

    corner = corner_from_env(cells=CELLS)
    folder = corner.folder
    fin_mhz = float(os.environ.get("SIGNOFF_FIN_MHZ", "600"))
    period = 1e-6 / fin_mhz
    cycles = CYCLES
    print(f"corner {corner.name}, {fin_mhz:g} MHz, {cycles} controller cycles")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        coarse, fine = find_codes(period * 1e12, corner=corner)[:2]
        print(f"line bench codes coarse {coarse} fine {fine}")
        coarse, fine = lock_code(corner, fin_mhz, coarse, fine)
        preset = fine + OFFSET_STEPS
        print(f"preset coarse {coarse} fine {preset}")
        stop = RESET_NS * 1e-9 + cycles * 4 * period
        run_deck(deck(corner, fin_mhz, coarse, preset, stop, "loop.vcd", "loop.txt"), folder, "loop")
    except (SimulationError, LineError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime) / 60:.2f}")

    codes, errors = lock_transient(folder, corner.vdd, period)
    save(folder, codes, errors)
    for name, value in figures(codes, errors, period).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
