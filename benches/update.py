#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, spice, update  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["delay_stage", "code_driver", "out_buffer", "sense_buffer", "averager"]
NODES = [f"tap{k}" for k in range(5)] + ["clk_0", "clk_90", "clk_180", "clk_270"]

FIN_MHZ = float(os.environ.get("SIGNOFF_FIN_MHZ", 600))
PERIOD = 1e-6 / FIN_MHZ
EDGE = 30e-12
BUS_EDGE = 100e-12  # controller output edge
BUS_OHMS = 2000  # controller output resistance, a small kit flop
BUS_WIRE = "10f"
STEPS_PER_CYCLE = 100
START_CYCLES = 8  # input periods before the first update
UPDATE_CYCLES = 4  # input periods from one update to the next
POSITIONS = 8  # bus change positions over one input period, alternating direction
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
    """The three updates near lock: a fine step, fine 127 to 128, and a carry.

    The carry leaves the top fine code for the next coarse code, with the fine code moved back
    by one coarse step, as the controller does at the end of the fine range.
    """
    def nearest(options):
        return min(options, key=lambda point: abs(delay(*point) - period))

    # fine step at the lock code nearest mid-range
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

    # carry from the top fine code
    tops = [c for c in range(line.COARSE_TOP) if delay(c, line.FINE_TOP) >= period]
    coarse = min(tops, key=lambda c: delay(c, line.FINE_TOP)) if tops else line.COARSE_TOP - 1
    fine_step = (delay(coarse, line.FINE_TOP) - delay(coarse, 0)) / line.FINE_TOP
    back = int(round((delay(coarse + 1, 0) - delay(coarse, 0)) / fine_step))
    if not 0 < back <= line.FINE_TOP:
        raise BenchError(f"a coarse step of {back} fine steps at coarse {coarse} cannot be carried")
    carry = ((coarse, line.FINE_TOP), (coarse + 1, line.FINE_TOP - back))
    return {"step": step, "middle": middle, "carry": carry}


def update_times(start):
    """Bus change times: every UPDATE_CYCLES periods, each 1/POSITIONS of a period later than the last."""
    return [start + (START_CYCLES + index * UPDATE_CYCLES + index / POSITIONS) * PERIOD for index in range(POSITIONS)]


def bus_pwl(levels, times, vdd):
    """PWL pairs of one bus bit that takes levels[i + 1] at times[i], with real edges."""
    points = [(0.0, vdd * levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points += [(time, vdd * before), (time + BUS_EDGE, vdd * after)]
    if len(points) == 1:
        points.append((times[-1] + PERIOD, vdd * levels[0]))
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


# DECK

def deck(corner, case_codes, start):
    vdd = corner.vdd
    width = PERIOD / 2 - EDGE
    times = update_times(start)
    stop = times[-1] + UPDATE_CYCLES * PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    lines = [
        f"* code updates on the loaded line at {FIN_MHZ:g} MHz",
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
        "* CONTROLLER OUTPUTS",
    ]
    first = next(iter(case_codes.values()))[0]
    for port, level in zip(line.CODE_PORTS, line.bits(line.Point(*first))):
        lines += [f"v{port} {port}_source 0 pwl(0 {vdd * level:g} 1n {vdd * level:g})",
                  f"r{port} {port}_source {port} {BUS_OHMS}",
                  f"c{port} {port} 0 {BUS_WIRE}"]
    lines += ["", "* LINE WITH THE TOP LEVEL'S TAP LOADS", line.loaded_line(), "",
              ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]

    # one transient a case, the code alternating at each update
    for name, (a, b) in case_codes.items():
        for port, level_a, level_b in zip(line.CODE_PORTS, line.bits(line.Point(*a)), line.bits(line.Point(*b))):
            levels = [level_a if index % 2 == 0 else level_b for index in range(POSITIONS + 1)]
            lines.append(f"alter @v{port}[pwl] = [ {bus_pwl(levels, times, vdd)} ]")
        lines += [
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata update_{name}.txt " + " ".join(f"v({node})" for node in NODES),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# FIGURES

def case_hits(path, vdd, updates):
    """Hit of every node's rising and falling edges, and of tap 4 less tap 0, in one case's record."""
    table = measure.read_wrdata(path, required=["time"] + [f"v({node})" for node in NODES])
    judged_from = updates[0] - 3 * PERIOD
    hits, edges = {}, {}
    for node in NODES:
        for direction in ("rise", "fall"):
            found = measure.edge_times(table["time"], table[f"v({node})"], vdd / 2, direction, hysteresis=0.1 * vdd)
            edges[node, direction] = found[found > judged_from]
            hits[f"{node}.{direction}"] = update.update_hit(edges[node, direction], PERIOD, updates, settled=SETTLED)

    # what the phase detector sees
    times, errors = measure.phase_errors(edges["tap0", "rise"], edges["tap4", "rise"])
    error_hit = update.step_hit(times, errors, updates, settled=SETTLED)
    return hits, error_hit


def main():
    corner = spice.corner_from_env(cells=CELLS)
    folder = corner.folder
    start = 1e-9
    try:
        points = [line.Point(c, f) for c in GRID for f in (0, line.FINE_TOP)]
        table = line.sweep(points, corner, "update_codes")
        case_codes = cases(table_estimate(table), PERIOD)
        for name, (a, b) in case_codes.items():
            print(f"case {name}: {a} to {b}")
        spice.run_deck(deck(corner, case_codes, start), folder, "update")
        updates = update_times(start)
        hits, error_hits = {}, {}
        for name in case_codes:
            found, error_hits[name] = case_hits(folder / f"update_{name}.txt", corner.vdd, updates)
            hits.update({f"{name}.{node}": hit for node, hit in found.items()})
    except (spice.SimulationError, line.LineError, measure.MeasurementError, BenchError) as error:
        print(f"update bench failed: {error}", file=sys.stderr)
        return 1

    for name in case_codes:
        worst, hit = update.worst_hit({key: value for key, value in hits.items() if key.startswith(name + ".")})
        phase = ((hit.at - start) / PERIOD) % 1
        print(f"{name}: worst {worst} hit {hit.hit * 1e12:.3f} ps at {hit.at * 1e9:.3f} ns "
              f"(input phase {phase:.3f}), step {hit.step * 1e12:.3f} ps, settled spread {hit.spread * 1e12:.3f} ps")
        error = error_hits[name]
        print(f"{name}: tap4 less tap0 hit {error.hit * 1e12:.3f} ps, step {error.step * 1e12:.3f} ps, "
              f"settled spread {error.spread * 1e12:.3f} ps")
        print(f"hit_{name}_ps = {hit.hit * 1e12:.4g}")
        print(f"error_hit_{name}_ps = {error.hit * 1e12:.4g}")
    worst, hit = update.worst_hit(hits)
    print(f"hit_ps = {hit.hit * 1e12:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}, {FIN_MHZ:g} MHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
