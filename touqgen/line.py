import os
import re
from dataclasses import dataclass
from pathlib import Path

from touqgen import spice

ROOT = Path(__file__).resolve().parent.parent
COARSE_BITS = 5
FINE_BITS = 8
COARSE_TOP = 2 ** COARSE_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
CODE_PORTS = [f"coarse_{k}" for k in range(COARSE_BITS)] + [f"fine_{k}" for k in range(FINE_BITS)]

# Stage delay guesses in ns (bottom, top) that size each transient. A guess that is
# too short makes the tap4 measure fail, which fails the run instead of reading a wrong edge.
DELAY_GUESS_NS = {"typ": (0.25, 0.9), "slow": (0.36, 1.45), "fast": (0.18, 0.6)}
GUESS_MARGIN = 1.15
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


def stage_guess_ns(point, corner_name):
    bottom, top = DELAY_GUESS_NS.get(corner_name, DELAY_GUESS_NS["slow"])
    share = (point.coarse * 85 + point.fine) / (COARSE_TOP * 85 + FINE_TOP)
    return bottom + (top - bottom) * share


def stdcell_library():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# NETLIST

def loaded_line(vdd_node="vdd", prefix=""):
    """The line with every tap loaded as in the top level; `in` and the code nets come from outside."""
    codes = " ".join(CODE_PORTS)
    lines = [f"x{prefix}line {prefix}in " + " ".join(f"{prefix}tap{k}" for k in range(5)) + f" {codes} {vdd_node} 0 delay_line"]
    lines.append("* sense loads estimated as the averager input, phase detector and tap sampler inputs as one kit inverter")
    for k in range(5):
        tap = f"{prefix}tap{k}"
        lines += [
            f"x{prefix}out{k} {tap} {prefix}clock_out{k} {vdd_node} 0 out_buffer",
            f"c{prefix}out{k} {prefix}clock_out{k} 0 40f",
            f"x{prefix}sense{k} {tap} {prefix}sense_out{k} {vdd_node} 0 sense_buffer",
            f"c{prefix}sense{k} {prefix}sense_out{k} 0 30f",
            f"x{prefix}detector{k} {prefix}detector_out{k} {tap} {vdd_node} 0 sg13g2_inv_1",
        ]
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
        guess = stage_guess_ns(point, corner.name)
        start = RAMP_NS + max(0.3, guess)
        width = max(0.5, WIDTH_RATIO * guess)
        stop = start + width + 0.1 + 5.5 * GUESS_MARGIN * guess
        for port, level in zip(CODE_PORTS, bits(point)):
            lines.append(f"alter @v{port}[pwl] = [ 0 0 {RAMP_NS}n {vdd * level:g} ]")
        lines += [
            f"alter @vclock[pulse] = [ {vdd:g} 0 {start:.4g}n 30p 30p {width:.4g}n 200n ]",
            f"tran 5p {stop:.4g}n 0 {MAX_STEP_PS}p",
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


# PRESET SEARCH

def _interpolate(x, xs, ys):
    for left in range(len(xs) - 1):
        if xs[left] <= x <= xs[left + 1] or left == len(xs) - 2:
            span = xs[left + 1] - xs[left]
            return ys[left] + (ys[left + 1] - ys[left]) * (x - xs[left]) / span
    return ys[0]


def _fine_for(target, bottom, top):
    """Fine code that puts a straight line between bottom and top nearest the target."""
    return min(FINE_TOP, max(0, round((target - bottom) / (top - bottom) * FINE_TOP)))


def find_codes(target_ps, corner, name="line_find"):
    """(coarse, fine) whose line delay is nearest target_ps at this corner, from two ngspice runs.

    The first run takes a coarse grid at both fine ends, the second the chosen coarse code at
    three fine codes. Of the coarse codes that reach the target, the one that needs a fine code
    nearest mid-range is taken, so the loop has room both ways.
    """
    target = target_ps * 1e-12
    grid = [0, 8, 16, 24, COARSE_TOP]
    first = sweep([Point(c, f) for c in grid for f in (0, FINE_TOP)], corner, name + "_grid")
    lows = [first[Point(c, 0)] for c in grid]
    highs = [first[Point(c, FINE_TOP)] for c in grid]
    if not lows[0] <= target <= highs[-1]:
        raise LineError(f"{target_ps:.1f} ps is outside the line's range {lows[0] * 1e12:.1f} to {highs[-1] * 1e12:.1f} ps")

    choices = []
    for coarse in range(COARSE_TOP + 1):
        bottom, top = _interpolate(coarse, grid, lows), _interpolate(coarse, grid, highs)
        fine = _fine_for(target, bottom, top)
        miss = abs(bottom + (top - bottom) * fine / FINE_TOP - target)
        choices.append((miss > 0.02 * target, abs(fine - FINE_TOP / 2), coarse, fine))
    _, _, coarse, fine = min(choices)

    trial = sorted({max(0, fine - 16), fine, min(FINE_TOP, fine + 16)})
    second = sweep([Point(coarse, f) for f in trial], corner, name + "_refine")
    delays = [second[Point(coarse, f)] for f in trial]
    slope = (delays[-1] - delays[0]) / (trial[-1] - trial[0])
    if slope <= 0:
        raise LineError(f"fine code does not raise the delay at coarse {coarse}")
    return coarse, min(FINE_TOP, max(0, round(fine + (target - _interpolate(fine, trial, delays)) / slope)))
