from dataclasses import dataclass

import numpy as np

from touqgen import measure
from touqgen.measure import MeasurementError

PHASES = ("clk_0", "clk_90", "clk_180", "clk_270")
DUTY_TOP = 127
DUTY_BITS = 7

# RTL SEARCH SCHEDULE
# The duty loop's step sizes, first with chop low (one redundant step of 4), then with chop
# high from the first flip code. Each search ends with a rounding step.
SEARCH_STEPS = (64, 32, 16, 8, 4, 4, 2, 1)
CHOP_STEPS = (16, 8, 4, 2, 1)


class DutyError(MeasurementError):
    """A duty figure or decision record that cannot be read."""


# CODES

def duty_levels(code):
    """Levels (0 or 1) of dcc_pu_0..6 and dcc_pd_0..6 for a signed duty code."""
    if int(code) != code or not -DUTY_TOP <= code <= DUTY_TOP:
        raise DutyError(f"duty code {code} is not a whole number within +-{DUTY_TOP}")
    code = int(code)
    up, down = max(code, 0), max(-code, 0)
    levels = {f"dcc_pu_{k}": (up >> k) & 1 for k in range(DUTY_BITS)}
    levels.update({f"dcc_pd_{k}": (down >> k) & 1 for k in range(DUTY_BITS)})
    return levels


# PHASE DUTY

def window_duty_pct(rising, falling, start, stop):
    """Mean duty of the whole cycles whose rising edges lie within start to stop."""
    rising = np.asarray(rising, dtype=float)
    chosen = rising[(rising >= start) & (rising <= stop)]
    if chosen.size < 3:
        raise DutyError(f"{chosen.size} rising edges from {start:.4e} to {stop:.4e} s, at least 3 needed")
    return measure.duty_pct(chosen, falling)


def phase_duties(edges, start, stop, names=PHASES):
    """Duty in % of each named phase from {name: (rising, falling)} over one window."""
    missing = [name for name in names if name not in edges]
    if missing:
        raise DutyError(f"no edges of {', '.join(missing)}")
    return {name: window_duty_pct(*edges[name], start, stop) for name in names}


def extremes(duties):
    """(name, duty) of the lowest and of the highest duty."""
    if not duties:
        raise DutyError("no phase duties to compare")
    values = {name: float(value) for name, value in duties.items()}
    if not all(np.isfinite(value) and 0 < value < 100 for value in values.values()):
        raise DutyError(f"phase duty outside 0 to 100 %: {values}")
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return (low, values[low]), (high, values[high])


def mean_level(time, wave, rising, start, stop):
    """Mean of wave over the whole cycles between the first and last rising edge within start to stop."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise DutyError("time and wave must be 1-D of equal length")
    rising = np.asarray(rising, dtype=float)
    chosen = rising[(rising >= start) & (rising <= stop)]
    if chosen.size < 2:
        raise DutyError(f"{chosen.size} rising edges from {start:.4e} to {stop:.4e} s, at least 2 needed")
    first, last = chosen[0], chosen[-1]
    if first < time[0] or last > time[-1]:
        raise DutyError("the averaging window reaches outside the record")
    inside = (time > first) & (time < last)
    knots = np.concatenate(([first], time[inside], [last]))
    values = np.interp(knots, time, wave)
    return float(np.trapezoid(values, knots) / (last - first))


# COMPARATOR DECISIONS

@dataclass(frozen=True)
class Decisions:
    time: np.ndarray  # clock edge that took each decision
    chop: np.ndarray  # chop state that the comparator used, 0 or 1
    high: np.ndarray  # duty_hi that the comparator's latch holds after the edge


def read_decisions(time, clock, chop, out, vdd, after=0.0, lag=None):
    """Chopped comparator decisions, one a clock cycle, from the clock, chop and duty_hi waveforms.

    The comparator takes chop while its clock is low, so the chop state of the decision at a
    rising edge is read a quarter cycle before that edge. The decision is read just before
    the next rising edge, where the controller registers it, or `lag` cycles after its own
    edge, which also reads the last edge of a record that stops before the next one.
    """
    time = np.asarray(time, dtype=float)
    edges = measure.edge_times(time, clock, vdd / 2, "rise", 0.2 * vdd)
    edges = edges[edges >= after]
    if edges.size < (3 if lag is None else 2):
        raise DutyError(f"the comparator clock has {edges.size} rising edges in the window, too few for a decision")
    cycle = np.diff(edges)
    if lag is None:
        taken = edges[1:-1]
        chop_level = np.interp(taken - cycle[:-1] / 4, time, chop)
        out_level = np.interp(edges[2:] - cycle[1:] / 10, time, out)
    else:
        if not 0.2 <= lag <= 0.9:
            raise DutyError(f"a decision read {lag} cycles after its edge is not within 0.2 to 0.9")
        period = float(np.median(cycle))
        taken = edges[(edges - period / 4 >= time[0]) & (edges + lag * period <= time[-1])]
        if taken.size == 0:
            raise DutyError("the record ends before the first decision can be read")
        chop_level = np.interp(taken - period / 4, time, chop)
        out_level = np.interp(taken + lag * period, time, out)
    for name, level in (("chop", chop_level), ("duty_hi", out_level)):
        unclear = np.flatnonzero((level > 0.2 * vdd) & (level < 0.8 * vdd))
        if unclear.size:
            raise DutyError(f"{name} is at {level[unclear[0]]:.3f} V, between levels, at {taken[unclear[0]]:.4e} s")
    return Decisions(taken, (chop_level > vdd / 2).astype(int), out_level > vdd / 2)


def decision_at(decisions, edge, tolerance):
    """(chop, duty_hi) of the decision taken at a clock edge, within tolerance seconds."""
    distance = np.abs(np.asarray(decisions.time) - edge)
    if distance.size == 0 or distance.min() > tolerance:
        raise DutyError(f"no decision taken within {tolerance:.3g} s of {edge:.4e} s")
    index = int(np.argmin(distance))
    return int(decisions.chop[index]), bool(decisions.high[index])


def settled_side(high, margin, leftover):
    """duty_hi of a decision when the averager had settled, or None where that is not shown.

    margin is the averager less vmid at the decision and leftover how far the averager still
    was from its settled value there. The decision stands when it agrees with the margin and
    the settled margin keeps at least half of it on the same side.
    """
    if not (np.isfinite(margin) and np.isfinite(leftover)):
        raise DutyError("decision margin or settling leftover is not a number")
    side = 1.0 if high else -1.0
    if margin * side <= 0:
        return None
    if leftover * side > 0.5 * abs(margin):
        return None
    return bool(high)


# BRACKET

def _side(below, at):
    """Where one chop state's flip code lies against the code: under, at, over, or None."""
    if below is None or at is None:
        return None
    if below and at:
        return "under"
    if not below and at:
        return "at"
    if not below and not at:
        return "over"
    return None  # high below the code and low at it: not monotonic


BRACKETING = {("at", "at"), ("at", "under"), ("under", "at"), ("under", "over"), ("over", "under")}


def brackets(below, at):
    """Whether the flip-code search could end at a code, from decisions there and one code below.

    `below` and `at` are (chop 0, chop 1) decisions, True for duty_hi and None where a chop state
    gave mixed decisions. The search sets the mean of the two flip codes (the lowest code that
    reads high in each chop state), rounded up. With f0 and f1 known from these four decisions
    only as at the code, under it or over it, the code is reachable when some pair in those
    sets has (f0 + f1 + 1) // 2 equal to it.
    """
    sides = tuple(_side(b, a) for b, a in zip(below, at))
    if len(sides) != 2:
        raise DutyError("bracket check needs decisions of both chop states")
    return sides in BRACKETING


# WIDENED BRACKET

@dataclass(frozen=True)
class Bracket:
    lower: int  # checked code at or below every code the duty loop can apply
    upper: int  # checked code at or above every such code
    least: int  # lowest code the duty loop can apply
    most: int  # highest code the duty loop can apply


def _checked(sides):
    """The settled decisions as {code: (chop 0, chop 1)}, each True, False or None."""
    if not sides:
        raise DutyError("no settled decisions to bracket")
    found = {}
    for code, pair in sides.items():
        if isinstance(code, bool) or int(code) != code:
            raise DutyError(f"duty code {code!r} is not a whole number")
        pair = tuple(pair)
        if len(pair) != 2 or not all(side is None or isinstance(side, (bool, np.bool_)) for side in pair):
            raise DutyError(f"decisions {pair!r} at code {code} are not one True, False or None a chop state")
        found[int(code)] = tuple(None if side is None else bool(side) for side in pair)
    return found


def flip_bounds(sides, chop):
    """(highest code reading low, lowest code reading high) of one chop state, None where none reads so.

    The flip code, the lowest code that reads high, lies above the first and at or below the second.
    """
    sides = _checked(sides)
    low = [code for code, pair in sides.items() if pair[chop] is False]
    high = [code for code, pair in sides.items() if pair[chop] is True]
    below, above = (max(low) if low else None), (min(high) if high else None)
    if below is not None and above is not None and below >= above:
        raise DutyError(f"chop {chop} reads high at code {above} and low at code {below} above it")
    return below, above


def widened_bracket(sides):
    """Checked codes either side of every code that the duty loop can apply, or None.

    The loop applies the rounded-up mean of the two flip codes, so the settled decisions bound
    it between the mean of the codes just above the highest low readings and the mean of the
    lowest high readings. The bracket's ends are the nearest checked codes outside those bounds,
    and the codes that read low and high are such codes.
    """
    sides = _checked(sides)
    bounds = [flip_bounds(sides, chop) for chop in (0, 1)]
    if any(bound is None for pair in bounds for bound in pair):
        return None
    least = (bounds[0][0] + bounds[1][0] + 3) // 2
    most = (bounds[0][1] + bounds[1][1] + 1) // 2
    lower = max(code for code in sides if code <= least)
    upper = min(code for code in sides if code >= most)
    return Bracket(lower, upper, least, most)


def widened_extremes(phases):
    """(name, code, duty) of the lowest and of the highest phase duty over the bracket's ends.

    `phases` is {code: {phase name: duty in %}} of exactly two codes.
    """
    if len(phases) != 2:
        raise DutyError(f"a bracket has two ends, not {len(phases)}")
    ends = {code: extremes(duties) for code, duties in phases.items()}
    low = min(ends, key=lambda code: (ends[code][0][1], code))
    high = max(ends, key=lambda code: (ends[code][1][1], -code))
    return (ends[low][0][0], low, ends[low][0][1]), (ends[high][1][0], high, ends[high][1][1])


# FLIP-CODE SEARCH

def _clip(code):
    return int(min(max(code, -DUTY_TOP), DUTY_TOP))


def flip_search(decide, start, steps):
    """Code at which the controller's successive approximation and rounding step end.

    decide(code) is duty_hi at that code. A code at the top that still reads low stays there,
    as the rounding in the duty loop does.
    """
    code = start
    for step in steps:
        code = _clip(code - step if decide(code) else code + step)
    if decide(code) or code == DUTY_TOP:
        return code
    return code + 1


@dataclass(frozen=True)
class SearchResult:
    first: int  # flip code with chop low
    second: int  # flip code with chop high
    code: int  # code applied
    fault: bool  # a search ended at a range end with the comparator on the same side


def rtl_search(decide_chop0, decide_chop1):
    """Flip codes of both chop states and the mean that the duty loop applies."""
    first = flip_search(decide_chop0, 0, SEARCH_STEPS)
    second = flip_search(decide_chop1, first, CHOP_STEPS)
    fault = any((code == DUTY_TOP and not decide(code)) or (code == -DUTY_TOP and decide(code))
                for code, decide in ((first, decide_chop0), (second, decide_chop1)))
    return SearchResult(first, second, (first + second + 1) // 2, fault)


# RECEIVER PATH FIT

@dataclass(frozen=True)
class SensePath:
    """Mean level of the detector's sense buffer output against the duty code, as a share of vdd.

    Piecewise linear through the measured codes, extended at both ends along the end segments.
    """

    codes: tuple
    shares: tuple

    @classmethod
    def fit(cls, codes, shares):
        codes = np.asarray(codes, dtype=float)
        shares = np.asarray(shares, dtype=float)
        if codes.ndim != 1 or codes.shape != shares.shape or codes.size < 2:
            raise DutyError("sense path fit needs at least two codes with one level each")
        if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(shares))):
            raise DutyError("sense path table holds NaN or infinite entries")
        order = np.argsort(codes)
        codes, shares = codes[order], shares[order]
        if np.any(np.diff(codes) == 0):
            raise DutyError("sense path table lists a code twice")
        if np.any(np.diff(shares) <= 0):
            raise DutyError("sense level does not rise with the duty code")
        return cls(tuple(codes.tolist()), tuple(shares.tolist()))

    def share(self, code):
        codes, shares = np.array(self.codes), np.array(self.shares)
        if code < codes[0]:
            slope = (shares[1] - shares[0]) / (codes[1] - codes[0])
            return float(shares[0] + slope * (code - codes[0]))
        if code > codes[-1]:
            slope = (shares[-1] - shares[-2]) / (codes[-1] - codes[-2])
            return float(shares[-1] + slope * (code - codes[-1]))
        return float(np.interp(code, codes, shares))


# SEARCH ON A RECEIVER TABLE

@dataclass(frozen=True)
class TableSearch:
    result: SearchResult
    lowest: int  # lowest code that the search visited
    highest: int  # highest code that the search visited


def table_duty(path, reference, duty_pct, code):
    """Output duty as a share of the period that a receiver table gives for an input duty at a code.

    path is the table's SensePath (output high time as a share of the period against the code),
    and reference the input's own share in the table's runs.
    """
    share = duty_pct / 100 + path.share(code) - reference
    if not np.isfinite(share):
        raise DutyError(f"the receiver table gives no output duty at code {code} for {duty_pct} % input")
    return share


def table_search(path, reference, duty_pct):
    """The duty loop's search on a receiver table for an input duty, with the span of codes it visited."""
    visited = []

    def high(code):
        visited.append(code)
        return table_duty(path, reference, duty_pct, code) > 0.5

    result = rtl_search(high, high)
    return TableSearch(result, min(visited), max(visited))


# AVERAGER LADDER
# The averager is a ladder of equal rsil and cap_cmim sections. Its slowest mode (about
# 35 ns at typical) is far longer than a short transistor run, so a run's decisions are
# judged against the ladder's settled state for that run's own sense buffer output.

def ladder_matrix(sections):
    """M of RC dv/dt = M v + e1 u for a ladder of equal sections with an open end."""
    if sections < 1:
        raise DutyError("a ladder needs at least one section")
    matrix = -2.0 * np.eye(sections) + np.eye(sections, k=1) + np.eye(sections, k=-1)
    matrix[-1, -1] = -1.0
    return matrix


# IDEAL LADDER
# The same ladder as a linear model, driven by the recorded sense buffer output. It tells how
# far a run's averager still is from its settled value when the comparator decides.

@dataclass(frozen=True)
class Ladder:
    rc: float  # one section, s
    sections: int = 3

    def modes(self):
        """Rates (1/s, negative), mode shapes (columns) and input weights of the ladder."""
        rates, shapes = np.linalg.eig(ladder_matrix(self.sections))
        order = np.argsort(-rates.real)  # slowest first
        rates, shapes = rates.real[order], shapes.real[:, order]
        drive = np.linalg.solve(shapes, np.eye(self.sections)[0])
        return rates / self.rc, shapes, drive / self.rc

    def response(self, time, source, start):
        """Node voltages at each time, from start, with the source linear between samples."""
        time, source = np.asarray(time, dtype=float), np.asarray(source, dtype=float)
        if time.ndim != 1 or source.shape != time.shape or np.any(np.diff(time) < 0):
            raise DutyError("ladder input must be a source on a rising time grid")
        rates, shapes, drive = self.modes()
        state = np.linalg.solve(shapes, np.asarray(start, dtype=float))
        found = np.empty((time.size, self.sections))
        found[0] = shapes @ state
        for k in range(1, time.size):
            h = time[k] - time[k - 1]
            decay = np.exp(rates * h)
            whole = (decay - 1) / rates
            ramp = (decay - 1 - rates * h) / rates ** 2 / h if h > 0 else np.zeros_like(rates)
            state = decay * state + drive * (whole * source[k - 1] + ramp * (source[k] - source[k - 1]))
            found[k] = shapes @ state
        return found

    def settled_state(self, time, source, start_time, period):
        """Node voltages of the settled ladder at start_time, for the input of the next period repeated."""
        time, source = np.asarray(time, dtype=float), np.asarray(source, dtype=float)
        if start_time < time[0] or start_time + period > time[-1]:
            raise DutyError("the settled window reaches outside the record")
        rates, shapes, _ = self.modes()
        inside = (time > start_time) & (time < start_time + period)
        cycle_time = np.concatenate(([start_time], time[inside], [start_time + period]))
        cycle_source = np.interp(cycle_time, time, source)
        forced = np.linalg.solve(shapes, self.response(cycle_time, cycle_source, np.zeros(self.sections))[-1])
        return shapes @ (forced / (1 - np.exp(rates * period)))


# DETECTOR ON A DUTY RAMP

@dataclass(frozen=True)
class RampThresholds:
    up: tuple  # (chop 0, chop 1) duty at which the decisions turn high on the rising ramp, %
    down: tuple  # the same where they turn low on the falling ramp

    @property
    def balance_pct(self):
        """Duty at which the chopped detector balances: lag and comparator offset cancel in the mean."""
        return float(np.mean(self.up + self.down))

    @property
    def offset_pct(self):
        """Half the difference of the two chop states, the comparator offset in duty."""
        return float(0.25 * ((self.up[0] + self.down[0]) - (self.up[1] + self.down[1])))

    @property
    def lag_pct(self):
        return float(0.25 * (sum(self.up) - sum(self.down)))


def cycle_duty(rising, falling):
    """Middle times and duty in % of each whole cycle of a clock."""
    rising = np.asarray(rising, dtype=float)
    duties = measure.duty_cycles_pct(rising, falling)
    return 0.5 * (rising[:-1] + rising[1:]), duties


def ramp_thresholds(decisions, duty_time, duty_pct):
    """Thresholds of each chop state from decisions taken on a rising then falling duty ramp.

    Each chop state must read low, then high, then low again, with exactly two changes.
    A crossing lies midway between the last decision before it and the first after it, and
    its duty is that of the waveform there.
    """
    up, down = [], []
    for chop in (0, 1):
        chosen = decisions.chop == chop
        times, highs = decisions.time[chosen], decisions.high[chosen].astype(int)
        changes = np.flatnonzero(np.diff(highs))
        if changes.size != 2 or highs[0] != 0:
            raise DutyError(f"chop {chop} decisions {highs.tolist()} do not go low, high, low once each")
        for change, found in zip(changes, (up, down)):
            middle = 0.5 * (times[change] + times[change + 1])
            if not duty_time[0] <= middle <= duty_time[-1]:
                raise DutyError(f"a crossing of chop {chop} lies outside the measured cycles")
            found.append(float(np.interp(middle, duty_time, duty_pct)))
    return RampThresholds(tuple(up), tuple(down))


def ramp_duties(cycles, low_pct, high_pct, hold, ramp):
    """Duty in % of each input cycle: hold at low, rise to high and fall back over `ramp` cycles each."""
    if not (0 < low_pct < high_pct < 100 and hold >= 0 and ramp > 0):
        raise DutyError("ramp needs 0 < low < high < 100, a hold and a ramp length")
    k = np.arange(cycles, dtype=float) - hold
    rise = np.clip(k / ramp, 0, 1)
    fall = np.clip((k - ramp) / ramp, 0, 1)
    return low_pct + (high_pct - low_pct) * (rise - fall)


def sampled_offset(time, difference, edges, lead=20e-12):
    """Mean of a difference just before each clock edge less its mean over the clock cycle centred there.

    The comparator's kickback leaves a sawtooth on the averager and on vmid, so the difference
    that the comparator samples is not that of the mean levels. The centred window removes a
    slow drift. Edges without a whole cycle either side are left out.
    """
    time, difference = np.asarray(time, dtype=float), np.asarray(difference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise DutyError(f"{edges.size} clock edges, at least 2 needed for a sampled offset")
    cycle = float(np.median(np.diff(edges)))
    chosen = edges[(edges - cycle / 2 >= time[0]) & (edges + cycle / 2 <= time[-1])]
    if chosen.size == 0:
        raise DutyError("no clock edge has a whole cycle of record around it")
    offsets = []
    for edge in chosen:
        inside = (time > edge - cycle / 2) & (time < edge + cycle / 2)
        knots = np.concatenate(([edge - cycle / 2], time[inside], [edge + cycle / 2]))
        mean = np.trapezoid(np.interp(knots, time, difference), knots) / cycle
        offsets.append(float(np.interp(edge - lead, time, difference)) - mean)
    return float(np.mean(offsets))


def fit_first_section(time, source, nodes):
    """R C of a section and the offset of the first section's input, from that section's equation.

    The first rsil sees the whole swing of the sense buffer, so its resistance differs between
    the high and the low phase. That shows as an offset: the ladder settles at the mean of the
    source plus this offset, which a linear fit with an intercept finds.
    """
    time = np.asarray(time, dtype=float)
    nodes = np.atleast_2d(np.asarray(nodes, dtype=float))
    source = np.asarray(source, dtype=float)
    if nodes.shape[1] != time.size or source.shape != time.shape or nodes.shape[0] < 2:
        raise DutyError("ladder fit needs the source and at least two nodes on the time grid")
    slope = np.gradient(nodes[0], time)
    drive = source - 2 * nodes[0] + nodes[1]
    basis = np.column_stack([slope, -np.ones_like(slope)])
    (rc, offset), *_ = np.linalg.lstsq(basis, drive, rcond=None)
    if not rc > 0:
        raise DutyError(f"fitted section time constant {rc:.3g} s is not positive")
    return float(rc), float(offset)

