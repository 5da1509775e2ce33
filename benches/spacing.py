import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import line, measure, spacing, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "bbpd", "averager"]
PHASES = ["clk_0", "clk_90", "clk_180", "clk_270"]
SAVED = ["tap0", "tap4", *PHASES, "up"]

FIN_MHZ = float(os.environ.get("SIGNOFF_FIN_MHZ", 600))
PERIOD = 1e-6 / FIN_MHZ
SOURCE_OHMS = 50
EDGE = 70e-12
RAMP = 0.2e-9
CLOCK_START = 0.5e-9
START_CYCLES = 5  # input cycles from the dead supply to the first decision
SEGMENT_CYCLES = 4  # input cycles at a code more than two steps from the last
NEAR_CYCLES = 3  # input cycles at a code one or two steps from the last
MEASURED_CYCLES = 2  # last input cycles of a segment that give its figures
# A 167th of a period. Against 2.5 ps steps it moves the gaps by 0.16 ps and the line delay by 0.3 ps,
# where 5 ps steps cost 1.6 times as much for 0.03 and 0.06 ps.
MAX_STEP = 10e-12
MAX_TRIALS = 10
# The running line at its lock codes is about 11 ps shorter than the sweep's isolated edge at
# typical. The first code allows for it, which only saves a segment of the search.
SWEEP_EXCESS = 11e-12
# Detector offsets of the 90 spacing samples of commit e86c470 averaged -0.38, -0.31 and
# -0.30 ps at typical, slow and fast, with a sigma of 1.7 to 1.9 ps. The search aims there
# first, which only steers it.
OFFSET_GUESS = -0.3e-12

# START OF THE SEARCH
# The code sweep's decks draw other mismatch than the sample's own deck, so a sweep tells a
# sample no more than the nominal run does. At its own supply and temperature, 600 MHz, a
# run starts from the long-side code of its corner's nominal run (spacing runs of commit
# e86c470). Its first slope is the running line's fine step in those runs' samples, the median
# of the secants between segments that read alike, which is 14 to 21 % above the sweep's step of
# isolated edges (0.97, 1.31 and 0.77 ps). The detector's decision load makes the code at the
# balance read the way the search came from, so another start can put a sample's bracket a
# code away. A stale code only costs segments.
NOMINAL_MHZ = 600
NOMINAL_CODES = {"typ": (7, 101), "slow": (0, 139), "fast": (17, 132)}
NOMINAL_STEP = {"typ": 1.17e-12, "slow": 1.52e-12, "fast": 0.87e-12}
OUTPUT_LOAD = "40f"

# Detector, sampler and divider inputs that hang on the taps and the receiver output in the
# top level. The bench has no sampler or divider, so their input devices come in as gate-only
# copies, read from the cells themselves, next to the top level's own dummy gates.
GATE_LOADS = {
    "touqgen": {"tap0": "tap0", "tap1": "tap1", "tap2": "tap2", "tap3": "tap3", "tap4": "tap4"},
    "tap_sampler": {"clk": "tap0", "tap1": "tap1", "tap2": "tap2", "tap3": "tap3", "tap4": "tap4"},
    "div4": {"clk": "tap0"},
    "loss_detector": {"clk": "rx_out"},
}


class BenchError(RuntimeError):
    pass


# NETLIST

def gate_loads():
    lines = []
    for cell, ports in GATE_LOADS.items():
        path = ROOT / "circuits" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing, so the tap loads of the top level cannot be copied")
        for text in path.read_text().splitlines():
            fields = text.split(";")[0].split()
            if len(fields) < 7 or fields[5].lower() not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            gate = fields[2].lower()
            if gate not in ports:
                continue
            rail = "0" if fields[5].lower() == "sg13_lv_nmos" else "vdd"
            lines.append(f"x{cell}_{fields[0][1:]} {rail} {ports[gate]} {rail} {rail} {' '.join(fields[5:])}")
    if not lines:
        raise BenchError("no gate loads were found in the top level or the detector cells")
    return lines


def code_sources(coarse, fine, vdd):
    levels = line.bits(line.Point(coarse, fine))
    return [f"v{port} {port} 0 pwl(0 0 {RAMP:.4g} {vdd * level:g})" for port, level in zip(line.CODE_PORTS, levels)]


def search_control(fine, step, vdd):
    """Control block that steps the fine code until the detector's decision flips between neighbours.

    The transient runs on through the whole search. It pauses at the end of each segment,
    reads the line delay and the detector, sets the next fine code and resumes, so only the
    first segment pays for the start-up. Each segment bounds the detector offset from below
    (short) or above (long). The next code is where the line delay, on a secant through the
    segments, reaches the middle of those bounds, or half a step past the one bound that is
    known, or the offset guess while that lies beyond it. It lies strictly between the codes
    already read short and long, so the search ends. The detector's input load follows its
    decision, so the secant only takes two segments that read alike.
    """
    half = vdd / 2
    first = CLOCK_START + (START_CYCLES + 0.125) * PERIOD
    stop = first + (MAX_TRIALS * SEGMENT_CYCLES + 1) * PERIOD
    lines = [
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(SAVED),
        "set low = -1",
        "set high = 256",
        "set below = -1",
        "set above = 1",
        f"set fine = {fine}",
        "set previous = -1",
        "set previous_delay = 0",
        "set previous_side = 0",
        f"set slope = {step:.4g}",
        "set trial = 0",
        f"set boundary = {first:.6g}",
        "stop when time > $boundary",
        f"tran 5p {stop:.6g} 0 {MAX_STEP:.4g}",
        f"while $trial < {MAX_TRIALS}",
        "let code = $fine",
    ]

    # line delay less a period, and the decision, over the last cycle
    lines += [
        f"let from_ref = $boundary - {2 * PERIOD:.6g}",
        f"meas tran edge_ref when v(tap0)={half:g} rise=1 td=$&from_ref",
        f"let from_fb = edge_ref + {PERIOD / 2:.6g}",
        f"meas tran edge_fb when v(tap4)={half:g} rise=1 td=$&from_fb",
        f"let delay = edge_fb - edge_ref - {PERIOD:.6g}",
        f"let from_decision = $boundary - {PERIOD:.6g}",
        f"meas tran decision find v(up) when v(tap0)={half:g} rise=1 td=$&from_decision",
        "echo SPACING_TRIAL $trial $fine $&decision $boundary",
    ]

    # bounds on the detector offset
    lines += [
        f"if decision > {half:g}",
        "set low = $fine",
        "set below = \"$&delay\"",
        "else",
        "set high = $fine",
        "set above = \"$&delay\"",
        "end",
        "let width = $high - $low",
        "if width <= 1",
        "break",
        "end",
    ]

    # secant slope and the delay to aim at
    lines += [
        # A ">" in a let line is an output redirection, so the comparison is spelled out.
        f"let side = decision gt {half:g}",
        "if $previous >= 0",
        "let distance = abs($fine - $previous)",
        "if distance >= 2 & side eq $previous_side",
        "let secant = (delay - $previous_delay) / ($fine - $previous)",
        f"if secant > {0.5 * step:.4g} & secant < {2 * step:.4g}",
        "set slope = \"$&secant\"",
        "end",
        "end",
        "end",
        f"let aim = {OFFSET_GUESS:.4g}",
        "if $low >= 0 & $high <= 255",
        "let aim = ($below + $above) / 2",
        "end",
        "if $low >= 0 & $high > 255",
        "let aim = $below + $slope / 2",
        f"if aim < {OFFSET_GUESS:.4g}",
        f"let aim = {OFFSET_GUESS:.4g}",
        "end",
        "end",
        "if $low < 0 & $high <= 255",
        "let aim = $above - $slope / 2",
        f"if aim > {OFFSET_GUESS:.4g}",
        f"let aim = {OFFSET_GUESS:.4g}",
        "end",
        "end",
        "let next = code + floor((aim - delay) / $slope + 0.5)",
        "if $low >= 0 & next <= $low",
        "let next = $low + 1",
        "end",
        "if $high <= 255 & next >= $high",
        "let next = $high - 1",
        "end",
        "if next < 0 | next > 255",
        "echo SPACING_RANGE_END $fine",
        "break",
        "end",
        "set previous = $fine",
        "set previous_delay = \"$&delay\"",
        "set previous_side = \"$&side\"",
        "set fine = \"$&next\"",
    ]

    # fine code bits, then the next segment
    for bit in range(line.FINE_BITS):
        lines += [
            f"let level = {vdd:g} * (floor(next / {2 ** bit}) - 2 * floor(next / {2 ** (bit + 1)}))",
            f"alter @vfine_{bit}[pwl] = [ 0 0 {RAMP:.4g} $&level ]",
        ]
    lines += [
        "let jump = abs(next - code)",
        f"let after = $boundary + {SEGMENT_CYCLES * PERIOD:.6g}",
        "if jump <= 2",
        f"let after = $boundary + {NEAR_CYCLES * PERIOD:.6g}",
        "end",
        "set boundary = \"$&after\"",
        "delete all",
        "stop when time > $boundary",
        "resume",
        "let count = $trial + 1",
        "set trial = \"$&count\"",
        "end",
        "wrdata spacing_waves " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
    ]
    return lines


def build_deck(corner, coarse, fine, step):
    vdd = corner.vdd
    width = PERIOD / 2 - EDGE
    lines = [
        f"spacing of the four phases at {FIN_MHZ:g} MHz, open loop at the lock codes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'delay_line.spice'}",
        ".option method=trap",
        "",
        "* SUPPLIES",
        "* The receiver's bias takes tens of ns to settle from a cold start, so it runs from its",
        "* operating point on its own supply. Everything else starts from a dead supply, so every",
        "* switched-off coarse cap starts discharged as it is in steady running.",
        f"vreceiver vdd_rx 0 {vdd:g}",
        f"vsupply vdd 0 pwl(0 0 {RAMP:.4g} {vdd:g})",
        "",
        "* INPUT CLOCK",
        f"vclock clock_source 0 pulse(0 {vdd:g} {CLOCK_START:.6g} {EDGE:.4g} {EDGE:.4g} {width:.6g} {PERIOD:.6g})",
        f"rsource clock_source clk_in {SOURCE_OHMS}",
        "",
        "* CODES",
        *code_sources(coarse, fine, vdd),
        *[f"v{side}_{bit} {side}_{bit} 0 0" for side in ("dcc_pu", "dcc_pd") for bit in range(7)],
        "",
        "* RECEIVER AND LINE",
        "xreceiver clk_in rx_out " + " ".join(f"{side}_{bit}" for side in ("dcc_pu", "dcc_pd") for bit in range(7))
        + " vdd_rx 0 rx_dcc",
        "xline rx_out tap0 tap1 tap2 tap3 tap4 " + " ".join(line.CODE_PORTS) + " vdd 0 delay_line",
        "",
        "* OUTPUT BUFFERS",
    ]
    for tap, name in enumerate(PHASES + ["out_dummy"]):
        lines += [f"xout{tap} tap{tap} {name} buffer_mid{tap} vdd 0 out_buffer", f"cload{tap} {name} 0 {OUTPUT_LOAD}"]
    lines += ["", "* SENSE BUFFERS AND AVERAGERS"]
    for tap in range(5):
        lines += [f"xsense{tap} buffer_mid{tap} sense{tap} vdd 0 sense_buffer",
                  f"xaverage{tap} sense{tap} average{tap} vdd 0 averager"]
    lines += [
        "",
        "* PHASE DETECTOR",
        "xphase tap0 tap4 tap2 up vdd 0 bbpd",
        "",
        "* GATE LOADS",
        *gate_loads(),
        "",
        *search_control(fine, step, vdd),
        ".end",
        "",
    ]
    return "\n".join(lines)


def start_codes(corner):
    """Coarse code, first fine code and fine step in s of the search."""
    if FIN_MHZ == NOMINAL_MHZ and corner.name in NOMINAL_CODES and line.at_own_point(corner):
        return (*NOMINAL_CODES[corner.name], NOMINAL_STEP[corner.name])
    coarse, fine, step = line.nearby_codes(PERIOD * 1e12, corner, "spacing_codes")
    return coarse, min(line.FINE_TOP, fine + round(SWEEP_EXCESS / step)), step


# FIGURES

def run_edges(folder, vdd):
    table = spice.read_wrdata(folder / "spacing_waves", [f"v({name})" for name in SAVED])
    return {name: measure.edge_times(table["time"], table[f"v({name})"], vdd / 2, "rise", 0.2 * vdd)
            for name in ["tap0", "tap4", *PHASES]}


def measure_run(log, corner):
    """Figures from the search's log and waveforms, and the short-side lock code."""
    text = log.read_text(errors="replace")
    if "SPACING_RANGE_END" in text:
        code = re.search(r"SPACING_RANGE_END (\S+)", text)[1]
        raise BenchError(f"the detector did not flip within the fine range (last code {code}); see {log}")
    trials = spacing.decide(spacing.parse_trials(text), corner.vdd)
    low, high = spacing.bracket(trials)
    edges = run_edges(corner.folder, corner.vdd)

    # last cycles of each segment
    phases, offsets = {}, {}
    for trial in trials:
        start = trial.end - MEASURED_CYCLES * PERIOD
        tap0 = spacing.window(edges["tap0"], start - PERIOD, trial.end)
        tap4 = spacing.window(edges["tap4"], start, trial.end)
        offsets[trial.fine] = spacing.line_offset_ps(tap0, tap4)
        # Segments end a whole number of input periods apart, so times from the end line up.
        phases[trial.fine] = [spacing.window(edges[name], start, trial.end) - trial.end for name in PHASES]

    result = spacing.figures(phases[low], phases[high], offsets[low], offsets[high], PERIOD)
    result["search_trials"] = len(trials)
    return low, result


def main():
    corner = spice.corner_from_env(cells=CELLS)
    try:
        coarse, fine, step = start_codes(corner)
        log = spice.run_deck(build_deck(corner, coarse, fine, step), corner.folder, "spacing")
        lock_fine, result = measure_run(log, corner)
    except (spice.SimulationError, line.LineError, measure.MeasurementError, BenchError, OSError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        return 1

    print(f"error_deg = {result['error_deg']:.4f}")
    print(f"worst_gap_ps = {result['worst_gap_ps']:.3f}")
    print(f"worst_gap_index = {result['worst_gap_index']}")
    for index, gap in enumerate(result["gaps_ps"]):
        print(f"gap_{index}_ps = {gap:.3f}")
    print(f"lock_coarse = {coarse}")
    print(f"lock_fine = {lock_fine}")
    print(f"detector_offset_ps = {result['detector_offset_ps']:.3f}")
    print(f"search_trials = {result['search_trials']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s at {corner.name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
