#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, spice, update  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["delay_stage", "out_buffer", "sense_buffer", "averager", "div4",
         "code_driver", "code_enable", "coarse_register", "fine_register"]
NODES = [f"tap{k}" for k in range(5)] + ["clk_0", "clk_90", "clk_180", "clk_270"]

FIN_MHZ = float(os.environ.get("SIGNOFF_FIN_MHZ", 600))
PERIOD = 1e-6 / FIN_MHZ
CLOCK_START = 1e-9
EDGE = 30e-12
BUS_EDGE = 100e-12  # controller output edge
BUS_OHMS = 2000  # controller output resistance, a small kit flop
BUS_WIRE = "10f"
STEPS_PER_CYCLE = 100
PILOT_CYCLES = 14
# Bus change after clk_ctl rises, in input periods, for the two updates of each case. Together
# the cases sweep the whole period.
PHASES = {"step": (0.02, 0.5), "middle": (0.26, 0.74), "carry": (0.98, 0.5)}
UPDATE_CYCLES = 8  # input periods from one update to the next, two controller cycles
SETTLED = 2
GRID = (0, 8, 16, 24, line.COARSE_TOP)


class BenchError(RuntimeError):
    pass


# CODES

def table_estimate(table):
    """Line delay of any code by straight lines between the swept coarse codes at both fine ends."""
    lows = [table[line.Point(c, 0)] for c in GRID]
    highs = [table[line.Point(c, line.FINE_TOP)] for c in GRID]

    def delay(coarse, fine):
        low = np.interp(coarse, GRID, lows)
        high = np.interp(coarse, GRID, highs)
        return low + (high - low) * fine / line.FINE_TOP
    return delay


def cases(delay, period):
    """The three updates near lock: a fine step, fine 127 to 128, and a carry with every bit switching."""
    def nearest(options):
        return min(options, key=lambda point: abs(delay(*point) - period))

    # fine step at the lock code, nearest mid-range
    fits = []
    for coarse in range(line.COARSE_TOP + 1):
        low, high = delay(coarse, 0), delay(coarse, line.FINE_TOP)
        fine = int(round((period - low) / (high - low) * line.FINE_TOP))
        if 0 <= fine < line.FINE_TOP:
            fits.append((abs(fine - 128), coarse, fine))
    if not fits:
        raise BenchError(f"no code puts the line at {period * 1e12:.0f} ps")
    _, coarse, fine = min(fits)
    step = ((coarse, fine), (coarse, fine + 1))

    # all eight fine bits
    coarse = nearest([(c, 127) for c in range(line.COARSE_TOP + 1)])[0]
    middle = ((coarse, 127), (coarse, 128))

    # carry from the top fine code, the fine code moving back by one coarse step
    tops = [c for c in range(line.COARSE_TOP) if delay(c, line.FINE_TOP) >= period]
    coarse = min(tops, key=lambda c: delay(c, line.FINE_TOP)) if tops else line.COARSE_TOP - 1
    fine_step = (delay(coarse, line.FINE_TOP) - delay(coarse, 0)) / line.FINE_TOP
    back = int(round((delay(coarse + 1, 0) - delay(coarse, 0)) / fine_step))
    if not 0 < back <= line.FINE_TOP:
        raise BenchError(f"a coarse step of {back} fine steps at coarse {coarse} cannot be carried")
    carry = ((coarse, line.FINE_TOP), (coarse + 1, line.FINE_TOP - back))
    return {"step": step, "middle": middle, "carry": carry}


# DECK

def bus_points(levels, times, vdd):
    """PWL pairs of one bus bit that takes levels[i] after times[i - 1], with real edges."""
    points = [(0.0, vdd * levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points += [(time, vdd * before), (time + BUS_EDGE, vdd * after)]
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def netlist(corner, start):
    vdd = corner.vdd
    width = PERIOD / 2 - EDGE
    bus = []
    for port in line.CODE_PORTS:
        bus += [f"v{port} {port}_source 0 pwl(0 0)",
                f"r{port} {port}_source {port} {BUS_OHMS}",
                f"c{port} {port} 0 {BUS_WIRE}"]
    return [
        f"code updates on the loaded line at {FIN_MHZ:g} MHz",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'delay_line.spice'}",
        f".include {line.stdcell_library()}",
        ".option method=trap",
        "",
        "* SUPPLY AND INPUT",
        f"vsupply vdd 0 pwl(0 0 {line.RAMP_NS}n {vdd:g})",
        f"vclock clock 0 pulse({vdd:g} 0 {start:.6g} {EDGE:.3g} {EDGE:.3g} {width:.6g} {PERIOD:.6g})",
        "xinv1 clock_b clock vdd 0 sg13g2_inv_4",
        "xinv2 in clock_b vdd 0 sg13g2_inv_8",
        "",
        "* CONTROLLER BUS",
        *bus,
        "",
        "* LINE WITH THE TOP LEVEL'S TAP LOADS",
        line.loaded_line(clock="clk_ctl", toggle="toggle_b"),
        "",
        "* DIVIDER",
        "* Clocked through a small buffer, so tap0 carries only the top level's divider input copy.",
        "xdiv_buffer1 tap0_b tap0 vdd 0 sg13g2_inv_1",
        "xdiv_buffer2 divider_clock tap0_b vdd 0 sg13g2_inv_2",
        "xdivider divider_clock vdd 0 clk_ctl toggle_b vdd 0 div4",
        "* sampler, comparator and controller clock pins",
        "xctl_load clk_ctl_b clk_ctl vdd 0 sg13g2_inv_2",
        "cctl_load clk_ctl 0 15f",
    ]


def control(corner, start, runs, lets):
    """Pilot run for the controller clock's phase, then one transient per case."""
    vdd = corner.vdd
    step = PERIOD / STEPS_PER_CYCLE
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]

    first = runs[0][1][0]
    lines += [f"alter @v{port}[pwl] = [ 0 {vdd * level:g} 1n {vdd * level:g} ]"
              for port, level in zip(line.CODE_PORTS, line.bits(line.Point(*first)))]
    pilot = start + PILOT_CYCLES * PERIOD
    lines += [
        f"tran {step:.4g} {pilot:.6g} 0 {step:.4g}",
        f"meas tran clock_rise when v(clk_ctl)={vdd / 2:g} rise=2",
        "echo UPDATE_CLOCK $&clock_rise",
        *lets,
        "destroy all",
    ]
    for name, (a, b), stop_expression, time_expressions in runs:
        levels_a = line.bits(line.Point(*a))
        levels_b = line.bits(line.Point(*b))
        for port, low, high in zip(line.CODE_PORTS, levels_a, levels_b):
            states = [low if index % 2 == 0 else high for index in range(len(time_expressions) + 1)]
            points = [f"0 {vdd * states[0]:g}", f"1n {vdd * states[0]:g}"]
            for index, expression in enumerate(time_expressions):
                if states[index] != states[index + 1]:
                    points += [f"${expression} {vdd * states[index]:g}",
                               f"${expression}_edge {vdd * states[index + 1]:g}"]
            lines.append(f"alter @v{port}[pwl] = [ {' '.join(points)} ]")
        lines += [
            f"tran {step:.4g} ${stop_expression} 0 {step:.4g}",
            f"wrdata update_{name}.txt " + " ".join(f"v({node})" for node in NODES),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return lines


def update_times(clock_rise, name):
    """Bus change times of one case: every second controller cycle, at each of its phases."""
    return [clock_rise + (4 + index * UPDATE_CYCLES + phase) * PERIOD for index, phase in enumerate(PHASES[name])]


def deck(corner, case_codes):
    start = CLOCK_START
    runs = []
    lets = []

    # Times are kept as control variables, because the pilot's vectors go with its plot.
    def keep(label, expression):
        return [f"let {label} = {expression}", f"set {label} = $&{label}"]

    for name, codes in case_codes.items():
        expressions = []
        for index, offset in enumerate(update_times(0.0, name)):
            label = f"{name}_update{index}"
            lets += keep(label, f"clock_rise + {offset:.6g}")
            lets += keep(f"{label}_edge", f"clock_rise + {offset + BUS_EDGE:.6g}")
            expressions.append(label)
        lets += keep(f"{name}_stop", f"clock_rise + {(4 + len(PHASES[name]) * UPDATE_CYCLES) * PERIOD:.6g}")
        runs.append((name, codes, f"{name}_stop", expressions))
    return "\n".join(netlist(corner, start) + [""] + control(corner, start, runs, lets))


# FIGURES

def clock_rise_from_log(path):
    for text in Path(path).read_text(errors="replace").splitlines():
        if text.startswith("UPDATE_CLOCK"):
            return float(text.split()[1])
    raise BenchError(f"the pilot run gave no clk_ctl edge; see {path}")


def case_hits(path, vdd, updates):
    """Hit of every node's rising and falling edges in one case's record.

    The intended step of an edge is the settled change of its delay after the update, taken from
    the edges just before the next update. An edge that lands outside the interval between its
    settled positions before and after is a hit, by its distance from that interval.
    """
    table = measure.read_wrdata(path, required=["time"] + [f"v({node})" for node in NODES])
    judged_from = updates[0] - 3 * PERIOD
    hits = {}
    for node in NODES:
        for direction in ("rise", "fall"):
            edges = measure.edge_times(table["time"], table[f"v({node})"], vdd / 2, direction,
                                       hysteresis=0.1 * vdd)
            edges = edges[edges > judged_from]
            # No bank can load before the enable period that follows a bus change.
            hits[f"{node}.{direction}"] = update.update_hit(edges, PERIOD, np.asarray(updates) + PERIOD,
                                                            settled=SETTLED)
    return hits


def main():
    corner = spice.corner_from_env(cells=CELLS)
    folder = corner.folder
    try:
        points = [line.Point(c, f) for c in GRID for f in (0, line.FINE_TOP)]
        table = line.sweep(points, corner, "update_codes")
        case_codes = cases(table_estimate(table), PERIOD)
        for name, (a, b) in case_codes.items():
            print(f"case {name}: {a} to {b}")
        log = spice.run_deck(deck(corner, case_codes), folder, "update")
        clock_rise = clock_rise_from_log(log)
        hits = {}
        for name in case_codes:
            for node, hit in case_hits(folder / f"update_{name}.txt", corner.vdd,
                                       update_times(clock_rise, name)).items():
                hits[f"{name}.{node}"] = hit
    except (spice.SimulationError, line.LineError, measure.MeasurementError, BenchError) as error:
        print(f"update bench failed: {error}", file=sys.stderr)
        return 1

    for name in case_codes:
        worst, hit = update.worst_hit({key: value for key, value in hits.items() if key.startswith(name + ".")})
        print(f"{name}: worst {worst} hit {hit.hit * 1e12:.3f} ps, step {hit.step * 1e12:.3f} ps, "
              f"settled spread {hit.spread * 1e12:.3f} ps")
        print(f"hit_{name}_ps = {hit.hit * 1e12:.4g}")
    worst, hit = update.worst_hit(hits)
    print(f"hit_ps = {hit.hit * 1e12:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}, {FIN_MHZ:g} MHz",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
