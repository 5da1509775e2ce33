"""Phase hit of a code update, from the edge times of one node."""

from dataclasses import dataclass

import numpy as np

from touqgen.measure import MeasurementError


@dataclass(frozen=True)
class Hit:
    hit: float  # largest move beyond the interval between the two settled positions, s
    step: float  # settled position after the first update less the one before it, s
    spread: float  # largest distance of a settled value from its own state's mean, s
    at: float  # time of the value with the largest move, s


def edge_phases(edges, period):
    """Each edge's time less that of the first edge and a whole number of periods.

    Successive edges must lie between half and one and a half periods apart, so a missing,
    doubled or out-of-order edge fails instead of shifting every phase after it by a period.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("edge phases need a 1-D list of at least two edges")
    if not np.all(np.isfinite(edges)) or not np.isfinite(period) or period <= 0:
        raise MeasurementError("edges and period must be finite, and the period positive")
    gaps = np.diff(edges) / period
    wrong = np.flatnonzero((gaps < 0.5) | (gaps > 1.5))
    if wrong.size:
        index = wrong[0]
        raise MeasurementError(
            f"edges {index} and {index + 1} are {gaps[index]:.3f} periods apart; an edge is missing or extra")
    cycles = np.concatenate(([0], np.cumsum(np.rint(gaps))))
    return edges - edges[0] - cycles * period


def step_hit(times, values, updates, settled=2):
    """Hit of a quantity whose code alternates between two states at each update.

    The code is in state A before updates[0], in state B after it, back in A after updates[1]
    and so on. The `settled` values just before each update, and the last `settled` values of
    the record, are taken as settled in the state they close. The intended step is the change
    of the settled mean from A to B. Every value from the first settled one on is judged
    against the interval between the two settled means, and the hit is its largest distance
    outside it. Settled values that scatter count too, so a quantity that has not settled
    reads as a hit rather than as a smaller step.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape or times.size < 2:
        raise MeasurementError("times and values must be 1-D, of equal length and at least two long")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise MeasurementError("times must be finite and strictly increasing, and values finite")
    updates = np.asarray(updates, dtype=float)
    if updates.ndim != 1 or updates.size == 0 or not np.all(np.isfinite(updates)) or np.any(np.diff(updates) <= 0):
        raise MeasurementError("updates must be a non-empty, strictly increasing list of times")
    if settled < 1:
        raise MeasurementError("at least one settled value a state is needed")

    # settled values of each state
    groups = {0: [], 1: []}
    first = None
    bounds = list(updates) + [np.inf]
    for index, bound in enumerate(bounds):
        before = np.flatnonzero(times < bound)
        if index > 0:
            before = before[times[before] > updates[index - 1]]
        if before.size < settled:
            where = "the end of the record" if index == len(updates) else f"the update at {bound:.6e} s"
            raise MeasurementError(f"fewer than {settled} values before {where}")
        groups[index % 2].append(values[before[-settled:]])
        first = before[-settled] if first is None else first
    state_a = np.concatenate(groups[0])
    state_b = np.concatenate(groups[1])

    # judge every value from the first settled one on
    low, high = sorted((state_a.mean(), state_b.mean()))
    judged = values[first:]
    beyond = np.maximum(judged - high, low - judged)
    worst = int(np.argmax(beyond))
    spread = max(np.max(np.abs(state_a - state_a.mean())), np.max(np.abs(state_b - state_b.mean())))
    return Hit(hit=float(max(0.0, beyond[worst])), step=float(state_b.mean() - state_a.mean()),
               spread=float(spread), at=float(times[first + worst]))


def update_hit(edges, period, updates, settled=2):
    """Phase hit of one node's edges (rising or falling) over alternating code updates."""
    edges = np.asarray(edges, dtype=float)
    return step_hit(edges, edge_phases(edges, period), updates, settled)


def worst_hit(hits):
    """The name and Hit with the largest hit of a {name: Hit} map."""
    if not hits:
        raise MeasurementError("no nodes to take the worst hit from")
    name = max(hits, key=lambda key: hits[key].hit)
    return name, hits[name]
