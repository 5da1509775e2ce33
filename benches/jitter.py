#!/usr/bin/env python3
# Every figure here is an estimate from device noise. ngspice devices are silent in a
# transient, so the edges of a noiseless run carry no random jitter. The edge sensitivity
# comes from small charge kicks in one transient, and the noise from .noise at bias points
# of a clean cycle of the same run, with every node held at its value of that instant.
# The loop is taken to remove none of it, which is the pessimistic choice. The phase
# detector compares tap 4 with tap 0, so receiver and stage 0 noise is outside the loop,
# and the line's own wander is far below one fine step, which the bang-bang controller
# does not follow in a linear way. The input clock is taken as noiseless.
# The receiver is measured where its DAC legs carry the most current: at the duty codes that
# the duty loop sets for 45 % and 55 % input, with the input at that duty, and the worst of
# the two is the figure.
import csv
import json
import os
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import duty as duty_bench  # noqa: E402
from touqgen import duty, jitter, line, measure, model_bench, spice  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "averager"]

SOURCE_OHMS = 50
EDGE_PS = 60
STEPS_PER_CYCLE = 200
CLEAN_CYCLES = 4            # short clean run that places the windows
SETTLE_CYCLES = 8           # kicked run, before the first kick
CLEAN_EVERY = 4             # every fourth kicked-run cycle carries no kick
OFFSETS = 10                # kicks a node and edge direction, 8 moved the figure by up to 8 %
SHARED = ("line", "buffer")  # noise of the first input duty serves the second, 0.0003 ps apart
GROUPS = 4                  # nodes kicked on one edge are four path nodes apart
KICK_PS = 3                 # half width of the triangular kick
WINDOW_BEFORE = 2.0         # window start, in 10-to-50% times before the crossing
WINDOW_AFTER = 1.5          # window end, in 50-to-90% times after the crossing
NOISE_POINTS = 32           # bias points a period for .noise, within 2 % of the figure at 64
BAND_LOW_HZ = 10e3
NOISE_SWEEP = "dec 4 1k 30g"
PRESET_FILE = "preset.txt"
DUTIES = (45, 55)           # input duty in %, the ends of the specification's range
TABLE_SPAN = 64             # duty codes either side of 0 in the first receiver table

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

# STARVING BIAS
# The bias share is what the receiver's ramps lose when the starving gates are shorted for
# noise. A large capacitor does it, because it leaves the operating point as it is.
BIAS_NODES = ["xrx.za", "xrx.zb"]
BIAS_TARGETS = [NODES.index("xrx.a"), NODES.index("xrx.b")]
BIAS_SHORT_FARAD = 1.0


class BenchError(RuntimeError):
    pass


def node_direction(index, edge):
    """Transition of path node `index` for an output edge; every path node inverts."""
    same = index % 2 == 0
    return edge if same else ("fall" if edge == "rise" else "rise")


# DECKS

def circuit(corner, coarse, fine, code):
    levels = dict(zip(line.CODE_PORTS, line.bits(line.Point(coarse, fine))))
    duty_levels = duty.duty_levels(code)
    levels.update(duty_levels)
    codes = "\n".join(f"v{port} {port} 0 {corner.vdd * level:g}" for port, level in levels.items())
    return f"""
.include {corner.header}
.include {corner.netlist}
.include {spice.ROOT / 'circuits' / 'delay_line.spice'}
.include {line.stdcell_library()}
.option method=trap

* SUPPLY AND CODES
vsupply vdd 0 {{vdd}}
{codes}

* INPUT
rsource source clk_in {SOURCE_OHMS}

* RECEIVER, LINE AND TAP LOADS
xrx clk_in in {' '.join(duty_levels)} vdd 0 rx_dcc
{line.loaded_line()}
"""


def clock_source(corner, period, start, duty_pct):
    edge = EDGE_PS * 1e-12
    high = duty_pct / 100 * period - edge
    return f"vclock source 0 pulse(0 {corner.vdd:g} {start:.6g} {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})"


def transient_deck(title, corner, case, cycles, wave_file, extra="", saves=(), nodes=NODES):
    period = 1 / case.fin
    step = period / STEPS_PER_CYCLE
    start = period / 4
    stop = start + cycles * period
    vectors = " ".join(f"v({node})" for node in nodes) + "".join(f" {vector}" for vector in saves)
    save = f"save all {' '.join(saves)}" if saves else ""
    return f"""{title}
{circuit(corner, case.coarse, case.fine, case.code)}
{clock_source(corner, period, start, case.duty_pct)}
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

def held_circuit(corner, case, levels):
    """The circuit with every path node and load held by a source at `levels`, and the bias shorts open."""
    forced = []
    for index, (node, level) in enumerate(zip(NODES + HELD, levels)):
        forced.append(f"vf{index} {node} 0 dc {level:.6f}{' ac 1' if index == 0 else ''}")
        if index < len(NODES):
            forced.append(f"hs{index} current{index} 0 vf{index} 1")
    shorts = [f"cbias{index} {node} 0 1e-18" for index, node in enumerate(BIAS_NODES)]
    return f"""{circuit(corner, case.coarse, case.fine, case.code)}
vclock source 0 0

* BIAS POINT HOLDERS
* The noise output is the current into each holder, so every node's own devices are
* measured alone while the neighbouring nodes sit at the same instant of the clean cycle.
{chr(10).join(forced)}

* STARVING BIAS SHORTS
{chr(10).join(shorts)}
"""


def preset_deck(corner, case, levels):
    """Operating point at one bias point, whose node voltages start every other."""
    return f"""jitter operating point for the noise deck's node guesses
{held_circuit(corner, case, levels)}
.control
set width=200
op
print all > {PRESET_FILE}
.endc
.end
"""


def read_preset(path, deck):
    """Node voltages of an operating point printed by preset_deck, less the nodes that a source sets."""
    driven = {"0"}
    for text in deck.splitlines():
        words = text.split()
        if words and words[0][0].lower() in "vh" and len(words) > 2:
            driven.add(words[1].lower())
    if not Path(path).is_file():
        raise BenchError(f"no operating point in {path}")
    found = {}
    for text in Path(path).read_text().splitlines():
        words = text.split()
        if len(words) == 3 and words[1] == "=" and not any(mark in words[0] for mark in "#()@"):
            if words[0].lower() not in driven:
                found[words[0]] = float(words[2])
    if not any(name.startswith("xrx.") for name in found):
        raise BenchError(f"{path} holds no node voltages of the receiver")
    return found


def noise_deck(corner, case, states, preset):
    """.noise of each node's short-circuit current with every path node held at a bias point.

    states are (target index, levels of NODES + HELD, starving bias shorted) in the order run;
    preset holds node guesses for the operating points.
    """
    runs = []
    held = [round(level, 6) for level in states[0][1]]
    shorted = False
    for target, levels, bias_shorted in states:
        if bias_shorted != shorted:
            shorted = bias_shorted
            runs += [f"alter cbias{index} capacitance = {BIAS_SHORT_FARAD if shorted else 1e-18:g}"
                     for index in range(len(BIAS_NODES))]
        for index, level in enumerate(levels):
            if held[index] != round(level, 6):
                held[index] = round(level, 6)
                runs.append(f"alter vf{index} dc = {held[index]:.6f}")
        runs += [f"noise v(current{target}) vf0 {NOISE_SWEEP}", "setplot previous",
                 "wrdata spectra.txt onoise_spectrum", "destroy all"]
    guesses = " ".join(f"v({name})={value:.5g}" for name, value in preset.items())
    return f"""jitter noise at bias points along the switching edges
{held_circuit(corner, case, states[0][1])}
* OPERATING POINT GUESSES
* Every free node starts from one bias point's operating point, which cuts the iterations of
* every other by about a third.
.nodeset {guesses}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
{chr(10).join(runs)}
.endc
.end
"""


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

@dataclass(frozen=True)
class Case:
    fin: float
    coarse: int
    fine: int
    duty_pct: float   # input duty
    code: int         # receiver duty code


def cpu_seconds(own=False):
    """CPU time of the ngspice runs so far, and of this process too when `own`."""
    used = [resource.getrusage(resource.RUSAGE_CHILDREN)] + ([resource.getrusage(resource.RUSAGE_SELF)] if own else [])
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def run_deck(text, corner, name):
    """run_deck that prints the CPU time of its ngspice process."""
    before = cpu_seconds()
    spice.run_deck(text, corner.folder, name)
    print(f"{corner.folder.name}/{name}: {cpu_seconds() - before:.1f} s of ngspice CPU", file=sys.stderr)


def corrected_code(path, reference, duty_pct):
    """Code at which the controller's duty search ends for an input duty on a receiver table,
    and the lowest and highest code that the search visited."""
    search = duty.table_search(path, reference, duty_pct)
    if search.result.fault:
        raise BenchError(f"the duty search for {duty_pct:g} % input ends at a range end ({search.result.code})")
    return search.result.code, (search.lowest, search.highest)


def corrected_codes(corner, fin):
    """Duty code for each input duty of DUTIES at this corner and input rate.

    The search runs on the duty bench's receiver table, one run over both signs of the code.
    The table is measured within TABLE_SPAN first, and over the whole range only if a search
    leaves that span, so the codes are always those of the whole table. The duty bench goes on
    to refine the code with the top level's detector and check it there, which takes 3.5 to 5.6
    CPU minutes a duty and is left out here.
    """
    step, top = duty_bench.TABLE_STEP, duty.DUTY_TOP
    for span in (TABLE_SPAN, top):
        codes = sorted({-span, span} | set(range(-(span // step) * step, span, step)))
        table = duty_bench.receiver_table(corner, fin / 1e6, codes)
        found = {duty_pct: corrected_code(table["path"], table["reference"], duty_pct) for duty_pct in DUTIES}
        if all(-span <= low and high <= span for _, (low, high) in found.values()):
            return {duty_pct: code for duty_pct, (code, _) in found.items()}
    raise BenchError("a duty search left the receiver table")


def clean_run(corner, case):
    period = 1 / case.fin
    path = corner.folder / "clean.txt"
    run_deck(transient_deck(f"jitter clean run, {corner.name}, {case.fin / 1e6:g} MHz, {case.duty_pct:g} % input",
                            corner, case, CLEAN_CYCLES + 3, path.name),
             corner, "jitter_clean")
    wave = measure.read_wrdata(path, ["time"] + [f"v({node})" for node in NODES])
    return reference_edges(wave, corner, period, CLEAN_CYCLES - 1)


def kicked_run(corner, case, edges):
    """Sensitivities, the run's waves and the last clean cycle, which gives the bias points."""
    period = 1 / case.fin
    kicked, clean, cycles = schedule()
    path = corner.folder / "kicked.txt"
    run_deck(transient_deck(f"jitter charge kicks, {corner.name}, {case.fin / 1e6:g} MHz, {case.duty_pct:g} % input",
                            corner, case, cycles, path.name, kick_sources(edges, period, kicked), saves=half_currents(),
                            nodes=NODES + HELD),
             corner, "jitter_kicks")
    wave = measure.read_wrdata(path, ["time"] + [f"v({node})" for node in NODES + HELD] + half_currents())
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


def noise_run(corner, case, wave, edges, cycle, earlier=None):
    """Noise densities at the bias points of every window, keyed by (node index, edge).

    Returns the frequencies, {key: (offsets from the edge's input crossing in s, densities, a
    row an offset)}, and the same for the ramps of BIAS_TARGETS with the starving bias shorted.
    earlier is (edges, frequencies, densities) of another input duty, from which the line's and
    buffer's nodes take theirs, moved by the shift of each node's crossing. Past the receiver's
    output both duties run the same waveform, so every bias point holds the same voltages.
    """
    period = 1 / case.fin
    origin, step, grid = noise_grid(edges, period, cycle)
    found, shorted = {}, {}
    if earlier is not None:
        earlier_edges, earlier_freq, earlier_found = earlier
        for (index, edge) in [key for key in grid if PATH[key[0]][1] in SHARED]:
            shift = edges[edge]["nodes"][index]["crossing"] - earlier_edges[edge]["nodes"][index]["crossing"]
            offsets, density = earlier_found[(index, edge)]
            window = edges[edge]["nodes"][index]
            inside = (offsets + shift > window["low"]) & (offsets + shift < window["high"])
            found[(index, edge)] = (offsets[inside] + shift, density[inside])
            del grid[(index, edge)]
    wanted = sorted({(point, index, edge) for (index, edge), points in grid.items() for point in points})
    wanted += [(point, index, edge, "shorted") for point, index, edge in wanted if index in BIAS_TARGETS]
    states = []
    for point, index, *rest in wanted:
        at = origin + point * step
        levels = [float(np.interp(at, wave["time"], wave[f"v({node})"])) for node in NODES + HELD]
        states.append((index, levels, bool(rest[1:])))
    deck = preset_deck(corner, case, states[0][1])
    run_deck(deck, corner, "jitter_preset")
    preset = read_preset(corner.folder / PRESET_FILE, deck)
    spectra = corner.folder / "spectra.txt"
    spectra.unlink(missing_ok=True)
    run_deck(noise_deck(corner, case, states, preset), corner, "jitter_noise")
    freq, density = read_spectra(spectra, len(states))
    if earlier is not None and not np.array_equal(freq, earlier_freq):
        raise BenchError("the two input duties' noise runs have different frequency grids")
    for (index, edge), points in grid.items():
        start = edges[edge]["input"] + cycle * period
        offsets = origin + np.array(points) * step - start
        found[(index, edge)] = (offsets, density[[wanted.index((point, index, edge)) for point in points]])
        if index in BIAS_TARGETS:
            rows = [wanted.index((point, index, edge, "shorted")) for point in points]
            shorted[(index, edge)] = (offsets, density[rows])
    return freq, found, shorted


def window_source(window, isf, freq, offsets, density):
    """One node's Source over its window, with the sensitivity zero at both ends."""
    kicks = np.concatenate([[window["low"]], offsets_of(window), [window["high"]]])
    grid = np.concatenate([[window["low"]], offsets, [window["high"]]])
    keep = np.concatenate([[True], np.diff(grid) > 1e-15])
    return jitter.Source(
        grid[keep],
        np.interp(grid, kicks, np.concatenate([[0.0], isf, [0.0]]))[keep],
        freq,
        np.vstack([density[:1], density, density[-1:]])[keep],
    )


def combine(fin, edges, shifts, freq, densities, shorted):
    """Edge-time PSDs by edge direction and (source, part) over the band, and the table of sensitivities.

    The source "receiver_shorted" is the receiver with its starving bias shorted for noise.
    """
    analysis = jitter.band_grid(BAND_LOW_HZ, fin)
    psd = {edge: {(source, part): np.zeros(analysis.size) for source in SOURCES + ["receiver_shorted"]
                  for part in ("white", "flicker")}
           for edge in DIRECTIONS}
    rows = []
    near_1ghz = np.argmin(np.abs(freq - 1e9))
    for edge in DIRECTIONS:
        for index in range(1, len(PATH)):
            isf = shifts[(index, edge)]
            if np.any(np.isnan(isf)):
                raise BenchError(f"{NODES[index]} lacks kicks on {edge} edges")
            window = edges[edge]["nodes"][index]
            offsets, density = densities[(index, edge)]
            if offsets.size < 2:
                raise BenchError(f"the {edge} window of {NODES[index]} holds fewer than two bias points")
            result = jitter.source_psd(window_source(window, isf, freq, offsets, density), fin, analysis)
            group = PATH[index][1]
            psd[edge][(group, "white")] += result.white
            psd[edge][(group, "flicker")] += result.flicker
            if group == "receiver":
                if index in BIAS_TARGETS:
                    result = jitter.source_psd(window_source(window, isf, freq, *shorted[(index, edge)]), fin,
                                               analysis)
                psd[edge][("receiver_shorted", "white")] += result.white
                psd[edge][("receiver_shorted", "flicker")] += result.flicker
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

@dataclass
class Result:
    case: Case
    edges: dict
    analysis: np.ndarray
    psd: dict
    rows: list
    peak: float
    edge_ratio: float
    noise: tuple            # edges, frequencies and densities of the noise run

    def rms_ps(self, edge, sources, parts=("white", "flicker")):
        total = sum(self.psd[edge][(source, part)] for source in sources for part in parts)
        return np.sqrt(jitter.integrate(self.analysis, total)) * 1e12

    @property
    def worst_edge(self):
        return max(DIRECTIONS, key=lambda edge: self.rms_ps(edge, SOURCES))

    def bias_rms_ps(self, edge):
        """The receiver's share that its starving bias (DAC legs, reference and mirrors) brings."""
        return jitter.removed_share(self.rms_ps(edge, ["receiver"]), self.rms_ps(edge, ["receiver_shorted"]))


def measure_case(corner, case, earlier=None):
    edges = clean_run(corner, case)
    shifts, wave, cycle = kicked_run(corner, case, edges)
    freq, densities, shorted = noise_run(corner, case, wave, edges, cycle, earlier)
    analysis, psd, rows = combine(case.fin, edges, shifts, freq, densities, shorted)
    peak = peak_current(wave, edges, 1 / case.fin, cycle)
    return Result(case, edges, analysis, psd, rows, peak, window_edge_ratio(shifts), (edges, freq, densities))


def main():
    corner = spice.corner_from_env(cells=CELLS)
    fin = float(os.environ.get("SIGNOFF_FIN_MHZ", "600")) * 1e6
    results = {}
    try:
        coarse, fine = line.find_codes(1e12 / fin, corner, "jitter_codes")
        codes = corrected_codes(corner, fin)
        for duty_pct in DUTIES:
            case = Case(fin, coarse, fine, duty_pct, codes[duty_pct])
            print(f"{duty_pct:g} % input: duty code {case.code}, line code ({coarse}, {fine})", file=sys.stderr)
            earlier = results[DUTIES[0]].noise if results else None
            results[duty_pct] = measure_case(replace(corner, folder=corner.folder / f"duty_{duty_pct:g}"), case, earlier)
        worst, _ = jitter.worst({duty_pct: result.rms_ps(result.worst_edge, SOURCES)
                                 for duty_pct, result in results.items()}, DUTIES)
        report(corner, results, worst)
    except (spice.SimulationError, line.LineError, measure.MeasurementError, jitter.JitterError, BenchError,
            model_bench.ModelError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def write_run(folder, corner, result):
    """The phase noise by source and the run's settings, as scripts/plot_noise.py reads them."""
    edge = result.worst_edge
    psd = dict(result.psd[edge])
    for part in ("white", "flicker"):
        psd[("receiver_bias", part)] = np.maximum(psd[("receiver", part)] - psd[("receiver_shorted", part)], 0.0)
    columns = ["receiver", "receiver_bias", "line", "buffer"]
    with open(folder / "phase_noise.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["freq_hz"] + [f"{source}_{part}_s2_per_hz" for source in columns for part in ("white", "flicker")])
        for k, freq_point in enumerate(result.analysis):
            writer.writerow([f"{freq_point:.6e}"] + [f"{psd[(source, part)][k]:.6e}"
                                                     for source in columns for part in ("white", "flicker")])
    case = result.case
    (folder / "jitter_run.json").write_text(json.dumps({
        "corner": corner.name, "fin_mhz": case.fin / 1e6, "edge": edge, "coarse": case.coarse, "fine": case.fine,
        "duty_in_pct": case.duty_pct, "duty_code": case.code, "view": "schematic",
        "band_hz": [BAND_LOW_HZ, case.fin / 2],
    }, indent=1) + "\n")


def report(corner, results, worst):
    for duty_pct, result in results.items():
        folder = corner.folder / f"duty_{duty_pct:g}"
        write_run(folder, corner, result)
        with open(folder / "sensitivity.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["node", "edge", "offset_ps", "isf_s_per_c", "density_1ghz_a2_per_hz"])
            writer.writerows(result.rows)
    chosen = results[worst]
    write_run(corner.folder, corner, chosen)

    edge = chosen.worst_edge
    stage_span = max(chosen.edges[direction]["nodes"][12]["crossing"] - chosen.edges[direction]["nodes"][4]["crossing"]
                     for direction in DIRECTIONS)
    kappa = jitter.kappa(chosen.peak, corner.vdd, corner.temp)

    print("# estimates from device noise (charge-kick sensitivity, .noise at bias points), "
          "not the jitter of a noiseless run")
    print(f"# worst of {', '.join(f'{duty_pct:g} %' for duty_pct in results)} input duty at the duty code "
          f"that the search sets from the duty bench's receiver table; per-duty figures carry the duty in their names")
    figures = {
        "added_rms_ps": chosen.rms_ps(edge, SOURCES),
        "worst_duty_in_pct": worst,
        "duty_code": chosen.case.code,
        "receiver_rms_ps": chosen.rms_ps(edge, ["receiver"]),
        "receiver_bias_rms_ps": chosen.bias_rms_ps(edge),
        "line_rms_ps": chosen.rms_ps(edge, ["line"]),
        "buffer_rms_ps": chosen.rms_ps(edge, ["buffer"]),
        "kappa_rms_ps": kappa * np.sqrt(stage_span) * 1e12,
        "added_white_rms_ps": chosen.rms_ps(edge, SOURCES, ("white",)),
        "added_flicker_rms_ps": chosen.rms_ps(edge, SOURCES, ("flicker",)),
        "line_white_rms_ps": chosen.rms_ps(edge, ["line"], ("white",)),
        "rise_rms_ps": chosen.rms_ps("rise", SOURCES),
        "fall_rms_ps": chosen.rms_ps("fall", SOURCES),
        "peak_current_ma": chosen.peak * 1e3,
        "isf_window_edge_ratio": max(result.edge_ratio for result in results.values()),
        "lock_coarse": chosen.case.coarse,
        "lock_fine": chosen.case.fine,
    }
    for duty_pct, result in results.items():
        own = result.worst_edge
        figures[f"duty{duty_pct:g}_added_rms_ps"] = result.rms_ps(own, SOURCES)
        figures[f"duty{duty_pct:g}_receiver_rms_ps"] = result.rms_ps(own, ["receiver"])
        figures[f"duty{duty_pct:g}_receiver_bias_rms_ps"] = result.bias_rms_ps(own)
        figures[f"duty{duty_pct:g}_code"] = result.case.code
    figures["cpu_minutes"] = cpu_seconds(own=True) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
