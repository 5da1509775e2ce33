import os
import re
from dataclasses import dataclass
from pathlib import Path

from touqgen import measure, spice

ROOT = Path(__file__).resolve().parent.parent
COARSE_BITS = 5
FINE_BITS = 8
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
CODE_PORTS = [f"coarse_{k}" for k in range(COARSE_BITS)] + [f"fine_{k}" for k in range(FINE_BITS)]

# Stage delay guesses in ns (bottom, top) that size each transient. A guess that is
# too short makes the tap4 measure fail, which fails the run instead of reading a wrong edge.
DELAY_GUESS_NS = {"typ": (0.28, 0.95), "slow": (0.42, 1.55), "fast": (0.22, 0.66)}
GUESS_MARGIN = 1.15
COARSE_STEP = 85  # fine codes that one coarse code is worth, roughly
RAMP_NS = 0.2
MAX_STEP_PS = 20
WIDTH_RATIO = 2.8


class LineError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    coarse: int
    fine: int

    def __post_init__(self):
        if not (0 <= self.coarse <= COARSE_TOP and 0 <= self.fine <= FINE_TOP):
            raise LineError(f"code ({self.coarse}, {self.fine}) is outside the banks")


def bits(point):
    """Code port levels (0 or 1) of a point, in CODE_PORTS order."""
    return [(point.coarse >> k) & 1 for k in range(COARSE_BITS)] + [(point.fine >> k) & 1 for k in range(FINE_BITS)]


def at_own_point(corner):
    """True for a named corner at its own supply and temperature."""
    own = spice.CORNERS.get(corner.name)
    return bool(own) and (own["vdd"], own["temp"]) == (corner.vdd, getattr(corner, "temp", None))


def stage_guess_ns(point, corner):
    """Stage delay guess at a point. A corner moved off its own supply or temperature takes the slow guess."""
    if corner.name in DELAY_GUESS_NS and at_own_point(corner):
        bottom, top = DELAY_GUESS_NS[corner.name]
    else:
        bottom, top = DELAY_GUESS_NS["slow"]
    share = (point.coarse * COARSE_STEP + point.fine) / (COARSE_TOP * COARSE_STEP + FINE_TOP)
    return bottom + (top - bottom) * share


def stdcell_library():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# TAP LOADS OF THE TOP LEVEL

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TOP_LEVEL = "touqgen"
TAPS = [f"tap{k}" for k in range(5)]
KIT_PASSIVES = ("cap_cmim", "rsil")
WHOLE_CELLS = ("out_buffer", "sense_buffer", "averager")
LINE_CELL = "delay_line"
SERIALIZER_LOAD = "40f"  # each clock output's serializer input


GATE_SUMS = ("w", "ng", "ad", "as", "pd", "ps")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """Value of a SPICE number such as 2.04p, 0.3u, 1.7e-13 or 6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise LineError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def subckt(name):
    """Ports and element lines (as word lists, comments dropped) of circuits/NAME.spice."""
    path = ROOT / "circuits" / f"{name}.spice"
    if not path.is_file():
        raise LineError(f"{path} is missing, so the tap loads of the top level cannot be copied")
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, elements, inside = None, [], False
    for text_line in text.splitlines():
        words = text_line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            elements.append(words)
    if ports is None:
        raise LineError(f"{path} holds no subcircuit {name}")
    return ports, elements


def nodes_and_cell(words):
    """Nodes of an instance line and its cell, leaving out parameters."""
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1], positional[-1]


def is_mos(words):
    return len(words) > 5 and words[5] in KIT_MOS


def is_capacitor(words):
    return words[0][0].lower() == "c"


def gate_copies(cell, port, net, name, rename):
    """Gate-only copies of the devices and wire loads that cell hangs on port, tied to net."""
    ports, elements = subckt(cell)
    if port not in ports:
        raise LineError(f"{cell} has no port {port}")
    lines, gates = [], {}
    for words in elements:
        label = f"{name}_{words[0][1:]}"
        if is_mos(words):
            if words[2] != port:
                continue
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            total = gates.setdefault((words[5], values["l"]), dict.fromkeys(GATE_SUMS, 0.0))
            for key in GATE_SUMS:
                total[key] += spice_number(values[key])
        elif is_capacitor(words):
            if port in words[1:3]:
                other = words[2] if words[1] == port else words[1]
                lines.append(f"c{label} {net} {rename(other)} {words[3]}")
        elif words[0][0].lower() == "x":
            nodes, child = nodes_and_cell(words)
            if child in KIT_PASSIVES:
                if port in nodes:
                    inner = [net if n == port else rename(n) if n in ("vdd", "vss") else f"{label}_{n}" for n in nodes]
                    lines.append(" ".join([f"x{label}", *inner, *words[len(nodes) + 1:]]))
                continue
            for child_port, node in zip(subckt(child)[0], nodes):
                if node != port:
                    continue
                if child in WHOLE_CELLS:
                    inner = [net if n == port else rename(n) if n in ("vdd", "vss") else f"{label}_{n}" for n in nodes]
                    lines.append(f"x{label} {' '.join(inner)} {child}")
                else:
                    lines += gate_copies(child, child_port, net, label, rename)

    # one device for each type and length, since the copies only add gate capacitance
    for (model, length), total in sorted(gates.items()):
        rail = rename("vss") if model == "sg13_lv_nmos" else rename("vdd")
        kind = model.split("_")[-1]
        lines.append(
            f"x{name}_{port}_{kind}_{length.replace('.', 'p')} {rail} {net} {rail} {rail} {model} "
            f"w={total['w'] * 1e6:.6g}u l={length} ng={total['ng']:.0f} ad={total['ad'] * 1e12:.6g}p "
            f"as={total['as'] * 1e12:.6g}p pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u")
    return lines


def top_level_loads(vdd_node="vdd", prefix=""):
    """Netlist lines that load the taps exactly as the top level does, less the line itself.

    Output and sense buffers, and the averagers and capacitors behind them, are copied whole.
    Every other block on a tap (phase detector, tap sampler, divider) enters as gate-only
    copies of its devices on that port, with its wire load there, which is how the top
    level's own dummies stand for them on the other taps. Serializer inputs get SERIALIZER_LOAD.
    """
    top_ports, elements = subckt(TOP_LEVEL)

    def rename(net):
        return {"vss": "0", "vdd": vdd_node}.get(net, f"{prefix}{net}")

    # nets reached through whole cells
    followed = set(TAPS)
    growing = True
    while growing:
        growing = False
        for words in elements:
            if words[0][0].lower() != "x" or is_mos(words):
                continue
            nodes, cell = nodes_and_cell(words)
            if cell in WHOLE_CELLS and followed & set(nodes):
                fresh = set(nodes) - followed - {"vdd", "vss"}
                followed |= fresh
                growing = growing or bool(fresh)

    lines = []
    for words in elements:
        name = f"{words[0][0]}{prefix}{words[0][1:]}"
        if is_mos(words):
            if words[2] in followed:
                lines.append(" ".join([name, *map(rename, words[1:5]), *words[5:]]))
        elif is_capacitor(words):
            if followed & set(words[1:3]):
                lines.append(" ".join([name, *map(rename, words[1:3]), *words[3:]]))
        elif words[0][0].lower() == "x":
            nodes, cell = nodes_and_cell(words)
            if cell == LINE_CELL or not followed & set(nodes):
                continue
            if cell in KIT_PASSIVES:
                lines.append(" ".join([name, *map(rename, nodes), *words[len(nodes) + 1:]]))
                continue
            if cell in WHOLE_CELLS:
                lines.append(" ".join([name, *map(rename, nodes), cell]))
                continue
            for port, node in zip(subckt(cell)[0], nodes):
                if node in followed:
                    lines += gate_copies(cell, port, rename(node), f"{prefix}{words[0][1:]}", rename)
        else:
            raise LineError(f"the top level's element {words[0]} is of a kind that the line bench cannot copy")

    loaded_ports = sorted(followed & set(top_ports))
    lines += [f"c{prefix}serializer_{net} {rename(net)} 0 {SERIALIZER_LOAD}" for net in loaded_ports]
    if not lines:
        raise LineError("the top level hangs nothing on its taps")
    return lines


# NETLIST

def loaded_line(vdd_node="vdd", prefix=""):
    """The line with every tap loaded as in the top level; `in` and the code nets come from outside."""
    codes = " ".join(CODE_PORTS)
    lines = [f"x{prefix}line {prefix}in " + " ".join(f"{prefix}tap{k}" for k in range(5)) + f" {codes} {vdd_node} 0 {LINE_CELL}"]
    lines.append("* TAP LOADS")
    lines += top_level_loads(vdd_node, prefix)
    return "\n".join(lines)


def sweep_deck(corner, points, title="delay line code sweep"):
    """A deck that measures the tap0 to tap4 rising delay at each point, in one ngspice process.

    Each transient starts from a dead supply that ramps up. A switched-off coarse cap then starts
    discharged, with its floating plate following the tap, which is where the plate settles in
    running operation. An operating point at full supply would leave the plate at vss under a
    high tap, and the first falling edge would clamp it and read several ps slow.
    """
    vdd = corner.vdd
    half = vdd / 2
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'delay_line.spice'}",
        f".include {stdcell_library()}",
        ".option method=trap",
        "",
        f"vsupply vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        "vclock clock 0 pulse({vdd} 0 1n 30p 30p 1n 200n)",
        "xinv1 clock_b clock vdd 0 sg13g2_inv_4",
        "xinv2 in clock_b vdd 0 sg13g2_inv_8",
    ]
    lines += [f"v{port} {port} 0 pwl(0 0 {RAMP_NS}n 0)" for port in CODE_PORTS]
    lines += [loaded_line(), "", ".control", "set noaskquit"]
    for index, point in enumerate(points):
        guess = stage_guess_ns(point, corner)
        start = RAMP_NS + max(0.3, guess)
        width = max(0.5, WIDTH_RATIO * guess)
        stop = start + width + 0.1 + 5.5 * GUESS_MARGIN * guess
        for port, level in zip(CODE_PORTS, bits(point)):
            lines.append(f"alter @v{port}[pwl] = [ 0 0 {RAMP_NS}n {vdd * level:g} ]")
        # The transient pauses once tap 4 is high after the first edge has started, again once
        # that edge has pulled it low, and ends once the measured edge has raised it, so the stop
        # time only bounds a slow point. At coarse 0 tap 4 is still rising from the supply ramp
        # when the first edge starts.
        lines += [
            f"alter @vclock[pulse] = [ {vdd:g} 0 {start:.4g}n 30p 30p {width:.4g}n 200n ]",
            f"stop when v(tap4) > {half:g} when time > {start:.4g}n",
            f"tran 5p {stop:.4g}n 0 {MAX_STEP_PS}p",
            "delete all",
            f"stop when v(tap4) < {half:g}",
            "resume",
            "delete all",
            f"stop when v(tap4) > {half:g} when time > {start + width:.4g}n",
            "resume",
            "delete all",
            f"meas tran delay{index} trig v(tap0) val={half:g} td={start + width:.4g}n rise=1 "
            f"targ v(tap4) val={half:g} td={start + width:.4g}n rise=1",
            f"echo LINE_POINT {point.coarse} {point.fine} $&delay{index}",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_points(text):
    found = {}
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    for match in re.finditer(rf"^LINE_POINT (\d+) (\d+) ({number})\s*$", text, re.M):
        found[Point(int(match[1]), int(match[2]))] = float(match[3])
    return found


def sweep(points, corner, name="line_sweep"):
    """Line delay in seconds at each point, from one ngspice run in corner.folder."""
    points = [point if isinstance(point, Point) else Point(*point) for point in points]
    if not points:
        raise LineError("no code points to sweep")
    log = spice.run_deck(sweep_deck(corner, points), corner.folder, name)
    found = parse_points(log.read_text(errors="replace"))
    missing = [point for point in points if point not in found]
    if missing:
        raise LineError(f"{len(missing)} points gave no delay, first {missing[0]}; see {log}")
    bad = [point for point, delay in found.items() if not 0 < delay < 50e-9]
    if bad:
        raise LineError(f"implausible line delay {found[bad[0]]} at {bad[0]}; see {log}")
    return {point: found[point] for point in points}


# FIGURES

PERIOD_600_PS = 1e6 / 600
MID_COARSE = 16


def line_figures(table):
    """Range figures of the line from {Point: delay in s} holding every coarse code at fine 0 and 255."""
    needed = [Point(coarse, fine) for coarse in range(COARSE_TOP + 1) for fine in (0, FINE_TOP)]
    missing = [point for point in needed if point not in table]
    if missing:
        raise LineError(f"the table lacks {len(missing)} points, first {missing[0]}")

    def delay(coarse, fine):
        return table[Point(coarse, fine)] * 1e12

    gaps = [delay(k, FINE_TOP) - delay(k + 1, 0) for k in range(COARSE_TOP)]
    steps = [delay(k + 1, 0) - delay(k, 0) for k in range(COARSE_TOP)]
    if min(steps) <= 0:
        raise LineError(f"coarse code {steps.index(min(steps)) + 1} does not raise the delay")
    ranges = [(delay(k, FINE_TOP) - delay(k, 0)) / step for k, step in enumerate(steps)]
    return {
        "fmax_mhz": 1e6 / delay(0, 0),
        "fmin_mhz": 1e6 / delay(COARSE_TOP, FINE_TOP),
        "overlap_ps": min(gaps),
        "fine_step_ps": (delay(MID_COARSE, FINE_TOP) - delay(MID_COARSE, 0)) / FINE_TOP,
        "coarse_step_ps": (delay(COARSE_TOP, 0) - delay(0, 0)) / COARSE_TOP,
        "fine_range_steps": min(ranges),
        "delay_bottom_ps": delay(0, 0),
        "delay_top_ps": delay(COARSE_TOP, FINE_TOP),
        "top_delay_t600": delay(COARSE_TOP, FINE_TOP) / PERIOD_600_PS,
    }


# DUTY DISTORTION

DUTY_MHZ = 600
DUTY_CYCLES = 12  # input cycles in the transient
DUTY_MEASURED = 4  # last whole cycles at each tap that give its duty
DUTY_MAX_STEP_PS = 4  # 2 ps read every stage's duty change within 0.0002 % of this at typical, in twice the time
DUTY_EDGE_PS = 30


def duty_deck(corner, point, fin_mhz=DUTY_MHZ, title="duty through the loaded line"):
    """A deck that runs the loaded line at one code on a 50 % clock and writes the taps' waves."""
    period = 1e3 / fin_mhz
    high = period / 2 - DUTY_EDGE_PS * 1e-3
    start = RAMP_NS + 0.3
    stop = start + DUTY_CYCLES * period
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'circuits' / 'delay_line.spice'}",
        f".include {stdcell_library()}",
        ".option method=trap",
        "",
        f"vsupply vdd 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        f"vclock clock 0 pulse({corner.vdd:g} 0 {start:.4g}n {DUTY_EDGE_PS}p {DUTY_EDGE_PS}p {high:.6g}n {period:.6g}n)",
        "xinv1 clock_b clock vdd 0 sg13g2_inv_4",
        "xinv2 in clock_b vdd 0 sg13g2_inv_8",
    ]
    lines += [f"v{port} {port} 0 pwl(0 0 {RAMP_NS}n {corner.vdd * level:g})" for port, level in zip(CODE_PORTS, bits(point))]
    lines += [
        loaded_line(),
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g}n 0 {DUTY_MAX_STEP_PS}p",
        "wrdata duty_waves " + " ".join(f"v({tap})" for tap in TAPS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tap_duties(table, vdd, cycles=DUTY_MEASURED):
    """Duty in % of each tap over its last `cycles` whole cycles, from a wrdata table."""
    duties = []
    for tap in TAPS:
        rising, falling = measure.clock_edges(table["time"], table[f"v({tap})"], vdd / 2, 0.2 * vdd)
        if rising.size < cycles + 1:
            raise LineError(f"{tap} has {rising.size} rising edges, {cycles + 1} needed")
        last = rising[-(cycles + 1):]
        duties.append(measure.duty_pct(last, falling[(falling > last[0]) & (falling < last[-1])]))
    return duties


def stage_distortion(duties):
    """Change of duty across each of stages 1 to 4 from the duties of taps 0 to 4, and the worst size."""
    if len(duties) != len(TAPS):
        raise LineError(f"{len(duties)} tap duties given, {len(TAPS)} needed")
    changes = [duties[k] - duties[k - 1] for k in range(1, len(TAPS))]
    return changes, max(abs(change) for change in changes)


def duty_distortion(corner, point, name="line_duty"):
    """Per-stage duty changes in % at DUTY_MHZ and code point, from one ngspice run."""
    spice.run_deck(duty_deck(corner, point), corner.folder, name)
    table = spice.read_wrdata(corner.folder / "duty_waves", [f"v({tap})" for tap in TAPS])
    return stage_distortion(tap_duties(table, corner.vdd))


# PRESET SEARCH

GRID = [0, 8, 16, 24, COARSE_TOP]  # coarse codes of the preset search's first sweep


def _interpolate(x, xs, ys):
    for left in range(len(xs) - 1):
        if xs[left] <= x <= xs[left + 1] or left == len(xs) - 2:
            span = xs[left + 1] - xs[left]
            return ys[left] + (ys[left + 1] - ys[left]) * (x - xs[left]) / span
    return ys[0]


def _fine_for(target, bottom, top):
    """Fine code that puts a straight line between bottom and top nearest the target."""
    return min(FINE_TOP, max(0, round((target - bottom) / (top - bottom) * FINE_TOP)))


def _choose(target, ends):
    """(coarse, fine) for a target delay from each coarse code's (bottom, top) delays.

    Of the coarse codes that reach the target within 2 %, the one whose fine code lies
    nearest mid-range wins.
    """
    choices = []
    for coarse, (bottom, top) in enumerate(ends):
        fine = _fine_for(target, bottom, top)
        miss = abs(bottom + (top - bottom) * fine / FINE_TOP - target)
        choices.append((miss > 0.02 * target, abs(fine - FINE_TOP / 2), coarse, fine))
    _, _, coarse, fine = min(choices)
    return coarse, fine


def lock_point(table, period):
    """Code of a full table (every coarse code at both fine ends) nearest a line delay of one period.

    A period outside the line's range gives the nearest end code, which the range rows then fail.
    """
    ends = []
    for coarse in range(COARSE_TOP + 1):
        if Point(coarse, 0) not in table or Point(coarse, FINE_TOP) not in table:
            raise LineError(f"the table lacks coarse code {coarse} at a fine end")
        ends.append((table[Point(coarse, 0)], table[Point(coarse, FINE_TOP)]))
    if period <= ends[0][0]:
        return Point(0, 0)
    if period >= ends[-1][1]:
        return Point(COARSE_TOP, FINE_TOP)
    return Point(*_choose(period, ends))


def find_codes(target_ps, corner, name="line_find"):
    """(coarse, fine) whose line delay is nearest target_ps at this corner, from two ngspice runs.

    The first run takes a coarse grid at both fine ends, the second the chosen coarse code at
    three fine codes. Of the coarse codes that reach the target, the one that needs a fine code
    nearest mid-range is taken, so the loop has room both ways.
    """
    target = target_ps * 1e-12
    grid = GRID
    first = sweep([Point(c, f) for c in grid for f in (0, FINE_TOP)], corner, name + "_grid")
    lows = [first[Point(c, 0)] for c in grid]
    highs = [first[Point(c, FINE_TOP)] for c in grid]
    if not lows[0] <= target <= highs[-1]:
        raise LineError(f"{target_ps:.1f} ps is outside the line's range {lows[0] * 1e12:.1f} to {highs[-1] * 1e12:.1f} ps")

    coarse, fine = _choose(target, [(_interpolate(c, grid, lows), _interpolate(c, grid, highs)) for c in range(COARSE_TOP + 1)])
    return coarse, _refine(target, coarse, fine, corner, name)[0]


def _refine(target, coarse, fine, corner, name):
    """Fine code at a coarse code nearest the target delay, and the fine step in s there, from a run at three fine codes around `fine`."""
    trial = sorted({max(0, fine - 16), fine, min(FINE_TOP, fine + 16)})
    second = sweep([Point(coarse, f) for f in trial], corner, name + "_refine")
    delays = [second[Point(coarse, f)] for f in trial]
    slope = (delays[-1] - delays[0]) / (trial[-1] - trial[0])
    if slope <= 0:
        raise LineError(f"fine code does not raise the delay at coarse {coarse}")
    return min(FINE_TOP, max(0, round(fine + (target - _interpolate(fine, trial, delays)) / slope))), slope


def nearby_codes(target_ps, corner, name="line_near", refine=False, tries=3):
    """(coarse, fine, fine step in s) whose line delay is nearest target_ps, from the stage delay guess and a few short runs.

    Each try runs one coarse code at both fine ends and moves to the coarse code at which the
    fine code would lie nearest mid-range, as find_codes chooses. With refine, a last run at
    three fine codes of that coarse code sets the fine code and the step.
    """
    target = target_ps * 1e-12
    if not target > 0:
        raise LineError(f"{target_ps} ps is no line delay")
    total = COARSE_TOP * COARSE_STEP + FINE_TOP
    bottom, top = (stage_guess_ns(Point(*end), corner) for end in ((0, 0), (COARSE_TOP, FINE_TOP)))
    share = (target_ps / 4e3 - bottom) / (top - bottom)
    coarse = min(COARSE_TOP, max(0, round((share * total - FINE_TOP / 2) / COARSE_STEP)))
    visited = set()
    for attempt in range(tries):
        visited.add(coarse)
        ends = sweep([Point(coarse, 0), Point(coarse, FINE_TOP)], corner, f"{name}_coarse{coarse}")
        low, high = ends[Point(coarse, 0)], ends[Point(coarse, FINE_TOP)]
        if high <= low:
            raise LineError(f"fine code does not raise the delay at coarse {coarse}")
        fine = (target - low) / (high - low) * FINE_TOP
        step = min(COARSE_TOP, max(0, coarse + round((fine - FINE_TOP / 2) / COARSE_STEP))) - coarse
        if step == 0 or attempt == tries - 1 or coarse + step in visited:
            break
        coarse += step
    if not 0 <= fine <= FINE_TOP:
        raise LineError(f"{target_ps:.1f} ps is outside coarse code {coarse}'s range {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    fine = _fine_for(target, low, high)
    if refine:
        return coarse, *_refine(target, coarse, fine, corner, name)
    return coarse, fine, (high - low) / FINE_TOP
