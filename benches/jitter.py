#!/usr/bin/env python3
# Every figure here is an estimate from device noise. ngspice devices are silent in a
# transient, so the edges of a noiseless run carry no random jitter. The edge sensitivity
# comes from small charge kicks in one transient, and the noise from .noise at bias points
# of a clean cycle of the same run, with every node held at its value of that instant.
# The loop is taken to remove none of it, which is the pessimistic choice. The phase
# detector compares tap 4 with tap 0, so receiver and stage 0 noise is outside the loop,
# and the line's own wander is far below one fine step, which the bang-bang controller
# does not follow in a linear way. The input clock is taken as noiseless.
import csv
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import jitter, line, measure, spice  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "code_register", "code_driver", "out_buffer", "sense_buffer", "averager"]

SOURCE_OHMS = 50
EDGE_PS = 60
STEPS_PER_CYCLE = 200
CLEAN_CYCLES = 6            # short clean run that places the windows
SETTLE_CYCLES = 8           # kicked run, before the first kick
CLEAN_EVERY = 4             # every fourth kicked-run cycle carries no kick
OFFSETS = 10                # kicks a node and edge direction
GROUPS = 4                  # nodes kicked on one edge are four path nodes apart
KICK_PS = 3                 # half width of the triangular kick
WINDOW_BEFORE = 2.0         # window start, in 10-to-50% times before the crossing
WINDOW_AFTER = 1.5          # window end, in 50-to-90% times after the crossing
NOISE_POINTS = 64           # bias points a period for .noise
BAND_LOW_HZ = 10e3
NOISE_SWEEP = "dec 4 1k 30g"

# PATH TO THE WORST PHASE
# clk_270 comes from tap 3, so it carries the receiver and four stages. Names are as
# instantiated below and in line.loaded_line. Each kick's charge moves the output edge by
# about 1 ps at its peak. Larger kicks on the receiver disturb its starving bias, which
# shifts the next cycles' edges and spoils the clean reference.
PATH = [
    ("clk_in", "input", 0),
    ("xrx.a", "receiver", 0.1e-15),
    ("xrx.b", "receiver", 0.1e-15),
    ("xrx.c", "receiver", 0.1e-15),
    ("in", "receiver", 3.0e-15),
] + [
    item
    for stage in range(4)
    for item in ((f"xline.xstage{stage}.mid", "line", 2.0e-15), (f"tap{stage}", "line", 2.0e-15))
] + [
    ("buffer_mid3", "buffer", 0.3e-15),
    ("clk_270", "buffer", 1.0e-15),
]
NODES = [node for node, _, _ in PATH]
# Loads off the path are held too, so no high-gain stage is left free and each bias
# point's operating point converges at once.
OUTPUTS = ["clk_0", "clk_90", "clk_180", "clk_270", "out_dummy"]
HELD = ["xline.xstage4.mid", "tap4", "xline.xdummy.mid", "xline.dummy_out"] + [
    node
    for tap in range(5)
    for node in (f"buffer_mid{tap}", OUTPUTS[tap], f"sense{tap}")
    if node not in ("buffer_mid3", "clk_270")
]
LAST = len(PATH) - 1
SOURCES = ["receiver", "line", "buffer"]
DIRECTIONS = ["rise", "fall"]
HALVES = ["xna", "xpa", "xnb", "xpb"]


class BenchError(RuntimeError):
    pass


def node_direction(index, edge):
    """Transition of path node `index` for an output edge; every path node inverts."""
    same = index % 2 == 0
    return edge if same else ("fall" if edge == "rise" else "rise")


# DECKS

def circuit(corner, coarse, fine):
    levels = dict(zip(line.CODE_PORTS, line.bits(line.Point(coarse, fine))))
    codes = "\n".join(f"v{port} {port} 0 {corner.vdd * level:g}" for port, level in levels.items())
    # The register starts holding the codes, and its one load early in a transient keeps them.
    register = "\n".join(line.register_sources(corner.vdd, reset=False)
                         + line.register_nodesets(line.Point(coarse, fine), corner.vdd))
    duty = " ".join(["duty_zero"] * 14)
    return f"""
.include {corner.header}
.include {corner.netlist}
.include {spice.ROOT / 'circuits' / 'delay_line.spice'}
.include {line.stdcell_library()}
.option method=trap

* SUPPLY AND CODES
vsupply vdd 0 {{vdd}}
{codes}
vduty duty_zero 0 0

* CODE REGISTER
{register}

* INPUT
rsource source clk_in {SOURCE_OHMS}

* RECEIVER, LINE AND TAP LOADS
xrx clk_in in {duty} vdd 0 rx_dcc
{line.loaded_line()}
"""


def clock_source(corner, period, start):
    edge = EDGE_PS * 1e-12
    return f"vclock source 0 pulse(0 {corner.vdd:g} {start:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})"


def transient_deck(title, corner, fin, coarse, fine, cycles, wave_file, extra="", saves=(), nodes=NODES):
    period = 1 / fin
    step = period / STEPS_PER_CYCLE
    start = period / 4
    stop = start + cycles * period
    vectors = " ".join(f"v({node})" for node in nodes) + "".join(f" {vector}" for vector in saves)
    save = f"save all {' '.join(saves)}" if saves else ""
    return f"""{title}
{circuit(corner, coarse, fine)}
{clock_source(corner, period, start)}
{extra}
.control
set wr_singlescale
set wr_vecnames
{save}
tran {step:.5g} {stop:.6g} 0 {step:.5g}
wrdata {wave_file} {vectors}
.endc
.end
"""


def half_currents():
    return [f"@n.xline.xstage1.{half}.nsg13_lv_{'nmos' if half[1] == 'n' else 'pmos'}[ids]" for half in HALVES]


# EDGES OF A RUN

def crossings(wave, node, direction, level, band):
    return measure.edge_times(wave["time"], wave[f"v({node})"], level, direction, hysteresis=band)


def reference_edges(wave, corner, period, cycle):
    """Crossing times and switching windows of every path node in one clean cycle."""
    half = corner.vdd / 2
    edges = {}
    for edge in DIRECTIONS:
        inputs = crossings(wave, NODES[0], edge, half, 0.1 * corner.vdd)
        expected = period / 4 + cycle * period + (period / 2 if edge == "fall" else 0)
        previous = inputs[np.argmin(np.abs(inputs - expected))]
        start = previous
        nodes = []
        for index, node in enumerate(NODES):
            direction = node_direction(index, edge)
            times = crossings(wave, node, direction, half, 0.1 * corner.vdd)
            later = times[times >= previous]
            if later.size == 0:
                raise BenchError(f"{node} has no {direction} edge after {previous * 1e9:.3f} ns")
            crossing = later[0]
            early, late = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
            before = crossings(wave, node, direction, early * corner.vdd, 0)
            after = crossings(wave, node, direction, late * corner.vdd, 0)
            before = before[before <= crossing]
            after = after[after >= crossing]
            if before.size == 0 or after.size == 0:
                raise BenchError(f"{node} does not swing fully around {crossing * 1e9:.3f} ns")
            nodes.append({"crossing": crossing - start, "rise_time": crossing - before[-1],
                          "settle_time": after[0] - crossing})
            previous = crossing

        # A node stays sensitive while its neighbours switch, because a weakly held level
        # sets the drive of the next slow ramp, so each window spans them too.
        for index, item in enumerate(nodes):
            low = item["crossing"] - WINDOW_BEFORE * item["rise_time"]
            high = item["crossing"] + WINDOW_AFTER * item["settle_time"]
            if index > 1:
                upstream = nodes[index - 1]
                low = min(low, upstream["crossing"] - upstream["rise_time"])
            if index < LAST:
                downstream = nodes[index + 1]
                high = max(high, downstream["crossing"] + downstream["settle_time"])
            item["low"], item["high"] = low, high
        edges[edge] = {"input": start - cycle * period, "nodes": nodes}

    # Rising and falling windows of a slow node can meet. They are then cut where they
    # meet, so no kick meant for one edge lands in the other edge's transition.
    shift = edges["fall"]["input"] - edges["rise"]["input"]
    for rise, fall in zip(edges["rise"]["nodes"], edges["fall"]["nodes"]):
        if rise["high"] > fall["low"] + shift:
            meet = (rise["high"] + fall["low"] + shift) / 2
            rise["high"], fall["low"] = meet, meet - shift
        if fall["high"] + shift > rise["low"] + period:
            meet = (fall["high"] + shift + rise["low"] + period) / 2
            fall["high"], rise["low"] = meet - shift, meet - period
    return edges


def offsets_of(window):
    span = window["high"] - window["low"]
    return window["low"] + (np.arange(OFFSETS) + 0.5) * span / OFFSETS


# KICK SCHEDULE

def schedule():
    """(cycle, group, offset index) of every kicked cycle, and the clean cycles after settling."""
    slots = [(group, offset) for offset in range(OFFSETS) for group in range(GROUPS)]
    kicked, clean = [], []
    cycle = SETTLE_CYCLES
    while slots:
        if (cycle - SETTLE_CYCLES) % CLEAN_EVERY == CLEAN_EVERY - 1:
            clean.append(cycle)
        else:
            kicked.append((cycle,) + slots.pop(0))
        cycle += 1
    clean.append(cycle)
    return kicked, clean, cycle + 3


def kick_sources(edges, period, kicked):
    pulses = {index: [] for index in range(1, len(PATH))}
    width = KICK_PS * 1e-12
    for cycle, group, offset in kicked:
        for index in range(1 + group, len(PATH), GROUPS):
            charge = PATH[index][2]
            for edge in DIRECTIONS:
                window = edges[edge]["nodes"][index]
                at = edges[edge]["input"] + cycle * period + offsets_of(window)[offset]
                pulses[index].append((at, charge / width))
    lines = []
    for index, items in pulses.items():
        points = ["0 0"]
        for at, peak in sorted(items):
            points.append(f"{at - width:.6e} 0 {at:.6e} {peak:.6e} {at + width:.6e} 0")
        lines.append(f"ikick{index} 0 {NODES[index]} pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def sensitivities(wave, edges, corner, period, kicked, clean):
    """Edge shift per injected charge (s/C) at each node, edge direction and offset.

    A kick is read two path nodes downstream, less the shift two nodes upstream that the
    other kicks of the same edge caused. Two nodes away, the kick's own pull on its
    neighbours through the gate-drain capacitance no longer shows.
    """
    half = corner.vdd / 2
    shifts = {}
    # A kick right at a crossing can wiggle its node back across the threshold, so an edge
    # counts only after a swing of a tenth of the supply.
    kicked_cycles = {cycle: (group, offset) for cycle, group, offset in kicked}
    for edge in DIRECTIONS:
        relative = {}
        for index, node in enumerate(NODES):
            times = crossings(wave, node, node_direction(index, edge), half, 0.1 * corner.vdd)
            crossing = edges[edge]["input"] + edges[edge]["nodes"][index]["crossing"]
            cycles = np.rint((times - crossing) / period).astype(int)
            keep = cycles >= 2
            cycles, times = cycles[keep], times[keep]
            if np.any(np.diff(cycles) != 1):
                raise BenchError(f"{node} misses or doubles a {edge} edge in the kicked run")
            known = np.isin(cycles, clean) | (cycles < SETTLE_CYCLES)
            reference = jitter.reference_times(cycles, times, known)
            relative[index] = dict(zip(cycles.tolist(), times - reference))
        for index in range(1, len(PATH)):
            measured, upstream = min(index + 2, LAST), max(index - 2, 0)
            group = (index - 1) % GROUPS
            values = np.full(OFFSETS, np.nan)
            for cycle, (kick_group, offset) in kicked_cycles.items():
                if kick_group != group:
                    continue
                try:
                    values[offset] = (relative[measured][cycle] - relative[upstream][cycle]) / PATH[index][2]
                except KeyError as missing:
                    raise BenchError(f"cycle {missing} of {NODES[index]} was not simulated far enough") from None
            shifts[(index, edge)] = values
    return shifts


# NOISE AT BIAS POINTS

def noise_deck(corner, fin, coarse, fine, states):
    """.noise of each node's short-circuit current with every path node held at a bias point."""
    forced = []
    for index, node in enumerate(NODES + HELD):
        forced.append(f"vf{index} {node} 0 dc 0{' ac 1' if index == 0 else ''}")
        if index < len(NODES):
            forced.append(f"hs{index} current{index} 0 vf{index} 1")
    runs = ["op"] + [f"print v(xline.held_{port})" for port in line.CODE_PORTS] + ["destroy all"]
    held = [None] * len(NODES + HELD)
    for target, levels in states:
        for index, level in enumerate(levels):
            if held[index] != round(level, 6):
                held[index] = round(level, 6)
                runs.append(f"alter vf{index} dc = {held[index]:.6f}")
        runs += [f"noise v(current{target}) vf0 {NOISE_SWEEP}", "setplot previous",
                 "wrdata spectra.txt onoise_spectrum", "destroy all"]
    body = circuit(corner, coarse, fine)
    return f"""jitter noise at bias points along the switching edges
{body}
vclock source 0 0

* BIAS POINT HOLDERS
* The noise output is the current into each holder, so every node's own devices are
* measured alone while the neighbouring nodes sit at the same instant of the clean cycle.
{chr(10).join(forced)}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
{chr(10).join(runs)}
.endc
.end
"""


def check_register(log, vdd, coarse, fine):
    """The noise deck's operating point must hold the lock codes in the code register."""
    text = Path(log).read_text(errors="replace")
    for port, level in zip(line.CODE_PORTS, line.bits(line.Point(coarse, fine))):
        found = re.findall(rf"^v\(xline\.held_{port}\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1 or abs(float(found[0]) - vdd * level) > 0.1 * vdd:
            raise BenchError(f"the code register does not hold {port} = {level} in the noise deck's "
                             f"operating point, see {log}")


def read_spectra(path, count):
    rows = []
    for text in Path(path).read_text().splitlines():
        fields = text.split()
        if len(fields) == 2 and fields[0][0] in "0123456789.":
            rows.append([float(fields[0]), float(fields[1])])
    data = np.array(rows)
    if data.size == 0 or len(data) % count:
        raise BenchError(f"{path} holds {len(data)} noise rows for {count} analyses")
    data = data.reshape(count, -1, 2)
    freq = data[0, :, 0]
    if np.any(data[:, :, 0] != freq):
        raise BenchError(f"{path} mixes frequency grids")
    return freq, data[:, :, 1] ** 2


# RUNS

def clean_run(corner, fin, coarse, fine):
    period = 1 / fin
    path = corner.folder / "clean.txt"
    spice.run_deck(transient_deck(f"jitter clean run, {corner.name}, {fin / 1e6:g} MHz", corner, fin, coarse, fine,
                                  CLEAN_CYCLES + 3, path.name),
                   corner.folder, "jitter_clean")
    wave = measure.read_wrdata(path, ["time"] + [f"v({node})" for node in NODES])
    return reference_edges(wave, corner, period, CLEAN_CYCLES - 1)


def kicked_run(corner, fin, coarse, fine, edges):
    """Sensitivities, the run's waves and the last clean cycle, which gives the bias points."""
    period = 1 / fin
    kicked, clean, cycles = schedule()
    path = corner.folder / "kicked.txt"
    spice.run_deck(transient_deck(f"jitter charge kicks, {corner.name}, {fin / 1e6:g} MHz", corner, fin, coarse, fine,
                                  cycles, path.name, kick_sources(edges, period, kicked), saves=half_currents(),
                                  nodes=NODES + HELD),
                   corner.folder, "jitter_kicks")
    wave = measure.read_wrdata(path, ["time"] + [f"v({node})" for node in NODES] + half_currents())
    return sensitivities(wave, edges, corner, period, kicked, clean), wave, clean[-1]


def noise_grid(edges, period, cycle):
    """Bias-point indices j (time = rise input of `cycle` + j*period/NOISE_POINTS) of every window."""
    step = period / NOISE_POINTS
    origin = edges["rise"]["input"] + cycle * period
    grid = {}
    for edge in DIRECTIONS:
        start = edges[edge]["input"] + cycle * period
        for index in range(1, len(PATH)):
            window = edges[edge]["nodes"][index]
            first = int(np.ceil((start + window["low"] - origin) / step))
            last = int(np.floor((start + window["high"] - origin) / step))
            grid[(index, edge)] = list(range(first, last + 1))
    return origin, step, grid


def noise_run(corner, fin, coarse, fine, wave, edges, cycle):
    """Noise densities at the bias points of every window, keyed by (node index, edge).

    Returns {key: (offsets from the edge's input crossing in s, densities, a row an offset)}.
    """
    period = 1 / fin
    origin, step, grid = noise_grid(edges, period, cycle)
    wanted = sorted({(point, index, edge) for (index, edge), points in grid.items() for point in points})
    states = []
    for point, index, _ in wanted:
        at = origin + point * step
        states.append((index, [float(np.interp(at, wave["time"], wave[f"v({node})"])) for node in NODES + HELD]))
    spectra = corner.folder / "spectra.txt"
    spectra.unlink(missing_ok=True)
    log = spice.run_deck(noise_deck(corner, fin, coarse, fine, states), corner.folder, "jitter_noise")
    check_register(log, corner.vdd, coarse, fine)
    freq, density = read_spectra(spectra, len(states))
    found = {}
    for (index, edge), points in grid.items():
        rows = [wanted.index((point, index, edge)) for point in points]
        start = edges[edge]["input"] + cycle * period
        offsets = origin + np.array(points) * step - start
        found[(index, edge)] = (offsets, density[rows])
    return freq, found


def combine(fin, edges, shifts, freq, densities):
    """Edge-time PSDs by edge direction and (source, part) over the band, and the table of sensitivities."""
    analysis = jitter.band_grid(BAND_LOW_HZ, fin)
    psd = {edge: {(source, part): np.zeros(analysis.size) for source in SOURCES for part in ("white", "flicker")}
           for edge in DIRECTIONS}
    rows = []
    near_1ghz = np.argmin(np.abs(freq - 1e9))
    for edge in DIRECTIONS:
        for index in range(1, len(PATH)):
            isf = shifts[(index, edge)]
            if np.any(np.isnan(isf)):
                raise BenchError(f"{NODES[index]} lacks kicks on {edge} edges")
            window = edges[edge]["nodes"][index]
            kicks = np.concatenate([[window["low"]], offsets_of(window), [window["high"]]])
            offsets, density = densities[(index, edge)]
            if offsets.size < 2:
                raise BenchError(f"the {edge} window of {NODES[index]} holds fewer than two bias points")
            grid = np.concatenate([[window["low"]], offsets, [window["high"]]])
            keep = np.concatenate([[True], np.diff(grid) > 1e-15])
            source = jitter.Source(
                grid[keep],
                np.interp(grid, kicks, np.concatenate([[0.0], isf, [0.0]]))[keep],
                freq,
                np.vstack([density[:1], density, density[-1:]])[keep],
            )
            result = jitter.source_psd(source, fin, analysis)
            group = PATH[index][1]
            psd[edge][(group, "white")] += result.white
            psd[edge][(group, "flicker")] += result.flicker
            levels = np.interp(offsets_of(window), offsets, density[:, near_1ghz])
            for offset, value, level in zip(offsets_of(window), isf, levels):
                rows.append([NODES[index], edge, f"{offset * 1e12:.2f}", f"{value:.5e}", f"{level:.4e}"])
    return analysis, psd, rows


def window_edge_ratio(shifts):
    """Largest sensitivity at a window's outer kicks, as a share of that window's peak."""
    return max(max(abs(values[0]), abs(values[-1])) / np.max(np.abs(values)) for values in shifts.values())


def peak_current(wave, edges, period, cycle):
    """Smallest of the peak drain currents of the four inverter halves of stage 1 over one clean cycle."""
    start = edges["rise"]["input"] + cycle * period
    inside = (wave["time"] >= start) & (wave["time"] <= start + 2 * period)
    return min(np.max(np.abs(wave[vector][inside])) for vector in half_currents())


# MAIN

def main():
    corner = spice.corner_from_env(cells=CELLS)
    fin = float(os.environ.get("SIGNOFF_FIN_MHZ", "600")) * 1e6
    period = 1 / fin
    folder = corner.folder
    try:
        coarse, fine = line.find_codes(period * 1e12, corner, "jitter_codes")
        edges = clean_run(corner, fin, coarse, fine)
        shifts, wave, cycle = kicked_run(corner, fin, coarse, fine, edges)
        freq, densities = noise_run(corner, fin, coarse, fine, wave, edges, cycle)
        analysis, psd, rows = combine(fin, edges, shifts, freq, densities)
        peak = peak_current(wave, edges, period, cycle)
    except (spice.SimulationError, line.LineError, measure.MeasurementError, jitter.JitterError, BenchError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    report(corner, fin, coarse, fine, edges, analysis, psd, rows, peak, window_edge_ratio(shifts))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}", file=sys.stderr)
    return 0


def report(corner, fin, coarse, fine, edges, analysis, psd, rows, peak, edge_ratio):
    def rms_ps(edge, sources, parts=("white", "flicker")):
        total = sum(psd[edge][(source, part)] for source in sources for part in parts)
        return np.sqrt(jitter.integrate(analysis, total)) * 1e12

    worst = max(DIRECTIONS, key=lambda edge: rms_ps(edge, SOURCES))
    stage_span = max(edges[edge]["nodes"][12]["crossing"] - edges[edge]["nodes"][4]["crossing"] for edge in DIRECTIONS)
    kappa = jitter.kappa(peak, corner.vdd, corner.temp)

    folder = corner.folder
    with open(folder / "phase_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["freq_hz"] + [f"{source}_{part}_s2_per_hz" for source in SOURCES for part in ("white", "flicker")])
        for k, freq_point in enumerate(analysis):
            writer.writerow([f"{freq_point:.6e}"] + [f"{psd[worst][(source, part)][k]:.6e}"
                                                     for source in SOURCES for part in ("white", "flicker")])
    with open(folder / "sensitivity.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["node", "edge", "offset_ps", "isf_s_per_c", "density_1ghz_a2_per_hz"])
        writer.writerows(rows)
    (folder / "jitter_run.json").write_text(json.dumps({
        "corner": corner.name, "fin_mhz": fin / 1e6, "edge": worst, "coarse": coarse, "fine": fine,
        "view": "schematic", "band_hz": [BAND_LOW_HZ, fin / 2],
    }, indent=1) + "\n")

    print("# estimates from device noise (charge-kick sensitivity, .noise at bias points), "
          "not the jitter of a noiseless run")
    figures = {
        "added_rms_ps": rms_ps(worst, SOURCES),
        "receiver_rms_ps": rms_ps(worst, ["receiver"]),
        "line_rms_ps": rms_ps(worst, ["line"]),
        "buffer_rms_ps": rms_ps(worst, ["buffer"]),
        "kappa_rms_ps": kappa * np.sqrt(stage_span) * 1e12,
        "added_white_rms_ps": rms_ps(worst, SOURCES, ("white",)),
        "added_flicker_rms_ps": rms_ps(worst, SOURCES, ("flicker",)),
        "line_white_rms_ps": rms_ps(worst, ["line"], ("white",)),
        "rise_rms_ps": rms_ps("rise", SOURCES),
        "fall_rms_ps": rms_ps("fall", SOURCES),
        "peak_current_ma": peak * 1e3,
        "isf_window_edge_ratio": edge_ratio,
        "lock_coarse": coarse,
        "lock_fine": fine,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
