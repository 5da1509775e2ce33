from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform, edge list or file that cannot give the figure asked for."""


class PhaseOrderError(MeasurementError):
    """Clocks that do not follow each other in the expected order."""


class WrdataError(MeasurementError):
    """An ngspice wrdata file that is empty, truncated or garbled."""


class MissingColumnError(WrdataError, KeyError):
    """A vector that the wrdata file does not hold."""

    def __str__(self):
        return str(self.args[0])


# INPUT CHECKS

def _series(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasurementError(f"time and wave must be 1-D of equal length, got {time.shape} and {wave.shape}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, wave


def _edges(edges, minimum, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} edges must be a 1-D list of times")
    if edges.size < minimum:
        raise MeasurementError(f"{name} has {edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges hold NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges must be strictly increasing")
    return edges


# EDGES

def edge_times(time, wave, threshold, direction="rise", hysteresis=0.0):
    """Times at which wave crosses threshold, by linear interpolation.

    An edge counts only once the wave has passed from below threshold - hysteresis/2
    to above threshold + hysteresis/2 (the other way for direction="fall"), so a
    glitch inside that band is ignored. The time given is that of the last crossing
    of the threshold itself before the far level was reached.
    """
    time, wave = _series(time, wave)
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not np.isfinite(threshold) or not hysteresis >= 0 or not np.isfinite(hysteresis):
        raise MeasurementError("threshold must be finite and hysteresis finite and not negative")

    # Falling edges are the rising edges of the mirrored wave.
    sign = 1.0 if direction == "rise" else -1.0
    level = sign * wave
    target = sign * threshold
    low = target - hysteresis / 2
    high = target + hysteresis / 2

    # band crossings
    state = np.where(level >= high, 1, np.where(level < low, -1, 0))
    known = np.flatnonzero(state)
    settled = state[known]
    arrivals = known[1:][(settled[1:] == 1) & (settled[:-1] == -1)]
    if arrivals.size == 0:
        raise MeasurementError(
            f"no {direction} edge through {threshold:g} (hysteresis {hysteresis:g}); "
            f"wave spans {wave.min():g} to {wave.max():g}")

    # threshold crossing behind each arrival
    crossings = np.flatnonzero((level[:-1] < target) & (level[1:] >= target)) + 1
    index = crossings[np.searchsorted(crossings, arrivals, side="right") - 1]
    before = index - 1
    fraction = (target - level[before]) / (level[index] - level[before])
    return time[before] + fraction * (time[index] - time[before])


def clock_edges(time, wave, threshold, hysteresis=0.0):
    """Rising and falling edge times of a clock."""
    return (edge_times(time, wave, threshold, "rise", hysteresis),
            edge_times(time, wave, threshold, "fall", hysteresis))


# PERIOD AND DUTY

def periods(rising):
    """Length of each cycle between successive rising edges, s."""
    return np.diff(_edges(rising, 2, "clock"))


def period(rising):
    """Mean period, s."""
    return float(np.mean(periods(rising)))


def duty_cycles_pct(rising, falling):
    """High time of each cycle from one rising edge to the next, in percent of that cycle."""
    rising = _edges(rising, 2, "rising")
    falling = _edges(falling, 1, "falling")

    first = np.searchsorted(falling, rising[:-1], side="right")
    count = np.searchsorted(falling, rising[1:], side="left") - first
    wrong = np.flatnonzero(count != 1)
    if wrong.size:
        cycle = wrong[0]
        raise MeasurementError(
            f"cycle {cycle} from {rising[cycle]:.6e} s holds {count[cycle]} falling edges, not 1; "
            f"{wrong.size} such cycles in all")

    high = falling[first] - rising[:-1]
    return 100.0 * high / np.diff(rising)


def duty_pct(rising, falling):
    """Mean duty cycle over the whole cycles, percent."""
    return float(np.mean(duty_cycles_pct(rising, falling)))


# QUADRATURE SPACING

PHASE_NAMES = ("clk_0", "clk_90", "clk_180", "clk_270")


@dataclass(frozen=True)
class Spacing:
    angles_deg: np.ndarray  # cycles x 4, position of each phase in the cycle of the first
    gaps_deg: np.ndarray  # cycles x 4, 0 to 90, 90 to 180, 180 to 270, 270 to 360
    worst_cycle: int
    worst_gap: int
    worst_error_deg: float  # signed, gap less 90

    @property
    def error_deg(self):
        return abs(self.worst_error_deg)


def phase_spacing(phase_edges, names=PHASE_NAMES):
    """Spacing of four phases, from the rising edges of each (0, 90, 180 and 270 degrees).

    Each cycle runs from one rising edge of the first phase to the next. Every other
    phase is taken at its first edge at or after the cycle start, and the four must
    come in order within the cycle. A clock out of order (swapped I and Q, for
    example) raises PhaseOrderError.
    """
    if len(phase_edges) != 4 or len(names) != 4:
        raise MeasurementError("phase spacing needs exactly four phases")
    start = _edges(phase_edges[0], 2, names[0])
    others = [_edges(edges, 1, name) for edges, name in zip(phase_edges[1:], names[1:])]

    # cycles in which every phase has an edge
    picks = [np.searchsorted(edges, start[:-1], side="left") for edges in others]
    complete = min(np.count_nonzero(pick < edges.size) for pick, edges in zip(picks, others))
    if complete == 0:
        raise MeasurementError("no complete cycle holds an edge of every phase")
    begin = start[:complete]
    length = start[1:complete + 1] - begin
    times = np.column_stack([edges[pick[:complete]] for pick, edges in zip(picks, others)])
    angles = np.column_stack([np.zeros(complete), 360.0 * (times - begin[:, None]) / length[:, None]])

    # order check
    bounded = np.column_stack([angles, np.full(complete, 360.0)])
    disorder = np.flatnonzero(np.any(np.diff(bounded, axis=1) <= 0, axis=1))
    if disorder.size:
        cycle = disorder[0]
        where = ", ".join(f"{name} at {angle:.1f}" for name, angle in zip(names, angles[cycle]))
        raise PhaseOrderError(
            f"phases out of order in cycle {cycle} of {complete} ({where} deg); "
            f"{disorder.size} such cycles")

    gaps = np.diff(bounded, axis=1)
    errors = gaps - 90.0
    cycle, gap = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return Spacing(angles, gaps, int(cycle), int(gap), float(errors[cycle, gap]))


# PHASE ERROR AND DITHER

def phase_errors(reference, other):
    """Each edge of other less the nearest edge of reference, s.

    Returns the times of the edges of other that were matched and their errors.
    Edges of other outside the reference record by more than half a period are
    left out. Two edges that match one reference edge, or an error too near half
    a period to be matched with confidence, raise MeasurementError.
    """
    reference = _edges(reference, 2, "reference")
    other = _edges(other, 1, "other")
    spacing = np.diff(reference)
    inside = (other >= reference[0] - spacing[0] / 2) & (other <= reference[-1] + spacing[-1] / 2)
    other = other[inside]
    if other.size == 0:
        raise MeasurementError("no edge of the compared clock lies within the reference record")

    after = np.clip(np.searchsorted(reference, other), 1, reference.size - 1)
    nearer_before = (other - reference[after - 1]) <= (reference[after] - other)
    nearest = np.where(nearer_before, after - 1, after)
    error = other - reference[nearest]
    local = spacing[np.minimum(nearest, spacing.size - 1)]

    if np.any(np.diff(nearest) == 0):
        raise MeasurementError("two edges match one reference edge; the clocks differ in frequency")
    ambiguous = np.flatnonzero(np.abs(error) > 0.45 * local)
    if ambiguous.size:
        edge = ambiguous[0]
        raise MeasurementError(
            f"edge at {other[edge]:.6e} s is {error[edge] / local[edge]:+.3f} of a period from the "
            "reference, too near half a period to match")
    return other, error


def dither_pp(times, values, start=None, stop=None):
    """Peak-to-peak spread of values whose times fall within [start, stop]."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape:
        raise MeasurementError("times and values must be 1-D of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("times or values hold NaN or infinite entries")
    if times.size == 0:
        raise MeasurementError("no values to take a spread from")
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if start > stop:
        raise MeasurementError(f"window start {start:g} is after its stop {stop:g}")
    if start < times.min() or stop > times.max():
        raise MeasurementError(
            f"window {start:g} to {stop:g} reaches outside the record {times.min():g} to {times.max():g}")
    chosen = values[(times >= start) & (times <= stop)]
    if chosen.size < 2:
        raise MeasurementError(f"window {start:g} to {stop:g} holds {chosen.size} values, at least 2 needed")
    return float(chosen.max() - chosen.min())


# NGSPICE WRDATA

class WrdataTable(dict):
    """Vectors of one wrdata file by lower-case name; a missing name raises MissingColumnError."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise MissingColumnError(f"{self.path} has no vector {name!r}; it holds {', '.join(self)}")


def read_wrdata(path, required=()):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} does not exist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WrdataError(f"{path} is empty")
    if not text.endswith("\n"):
        raise WrdataError(f"{path} does not end with a line break, so it is truncated")

    # header
    lines = text.splitlines()
    names = [name.lower() for name in lines[0].split()]
    if not names:
        raise WrdataError(f"{path} starts with a blank line, not the vector names")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path} has no header line of vector names (wr_vecnames not set?)")
    if len(set(names)) != len(names):
        raise WrdataError(f"{path} names a vector twice: {' '.join(names)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WrdataError(
                f"{path} line {number} has {len(fields)} values where the header names {len(names)} "
                "(truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path} line {number} is not numeric: {line.strip()[:80]!r}") from None
    if not rows:
        raise WrdataError(f"{path} holds a header and no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path} holds NaN or infinite values")

    table = WrdataTable(path, zip(names, data.T.copy()))
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise MissingColumnError(f"{path} has no vector {', '.join(missing)}; it holds {', '.join(names)}")
    return table
