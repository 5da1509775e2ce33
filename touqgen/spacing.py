import re
from dataclasses import dataclass

import numpy as np

from touqgen import measure
from touqgen.measure import MeasurementError


@dataclass(frozen=True)
class Trial:
    index: int
    fine: int
    up: bool
    end: float  # time at which the segment at this code ended, s


# TRIAL LOG

def parse_trials(text):
    """Trials echoed by the bench deck as `SPACING_TRIAL index fine up_volts end_time`."""
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    found = []
    for match in re.finditer(rf"^SPACING_TRIAL (\d+) ({number}) ({number}) ({number})\s*$", text, re.M):
        fine = float(match[2])
        if fine != round(fine):
            raise MeasurementError(f"trial {match[1]} ran at a fine code of {fine}, not a whole code")
        found.append((int(match[1]), int(round(fine)), float(match[3]), float(match[4])))
    if not found:
        raise MeasurementError("the log holds no trial of the detector search")
    return found


def decide(found, vdd):
    """Trials with the detector's decision read against half the supply."""
    trials = []
    for index, fine, level, end in found:
        if not (-0.1 * vdd < level < 1.1 * vdd):
            raise MeasurementError(f"trial {index} read up = {level} V, outside the rails")
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise MeasurementError(f"trial {index} read up = {level} V, too near mid-rail to be a decision")
        trials.append(Trial(index, fine, level > vdd / 2, end))
    return trials


def bracket(trials):
    """Adjacent fine codes (short, long) across which the detector's decision flips.

    `up` = 1 reads a line shorter than one period. Every code that reads short must lie
    below every code that reads long, or the decisions contradict each other.
    """
    short = [trial.fine for trial in trials if trial.up]
    long = [trial.fine for trial in trials if not trial.up]
    if not short or not long:
        side = "short" if short else "long"
        raise MeasurementError(f"every trial read {side}, so the detector never flipped")
    low, high = max(short), min(long)
    if low >= high:
        raise MeasurementError(f"fine code {low} reads short but {high} reads long; the decisions are not monotonic")
    if high - low != 1:
        raise MeasurementError(f"the search stopped with codes {low} and {high} not adjacent")
    return low, high


# EDGES

def window(edges, start, stop):
    """Edges at or after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges < stop)]


def paired_mean(first, second, tolerance):
    """Mean time of each edge of first with the nearest edge of second.

    Both runs share the input clock, so their edges pair one to one within the tolerance.
    Edges of either run with no partner (at the ends of the window) are dropped.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasurementError("no edges to pair")
    after = np.clip(np.searchsorted(second, first), 1, max(second.size - 1, 1))
    before = after - 1
    if second.size == 1:
        nearest = np.zeros(first.size, dtype=int)
    else:
        nearest = np.where(np.abs(first - second[before]) <= np.abs(second[after] - first), before, after)
    distance = np.abs(second[nearest] - first)
    keep = distance <= tolerance
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two edges of the two runs lie within {tolerance:.3g} s of each other")
    if np.any(np.diff(nearest[keep]) <= 0):
        raise MeasurementError("two edges of one run pair with one edge of the other")
    return (first[keep] + second[nearest[keep]]) / 2


def line_offset_ps(tap0, tap4):
    """Mean time of tap4's rising edges after the nearest rising edge of tap0, ps."""
    _, error = measure.phase_errors(tap0, tap4)
    return float(np.mean(error)) * 1e12


# FIGURES

def figures(phases_low, phases_high, offset_low_ps, offset_high_ps, period):
    """Static spacing figures at the detector's balance, between the two codes around it.

    phases_low and phases_high hold the settled rising edges of clk_0, clk_90, clk_180 and
    clk_270 at the code that reads short and at the one that reads long. The balance lies
    between them, so the edges are averaged code by code. The locked dither is left out.
    """
    if len(phases_low) != 4 or len(phases_high) != 4:
        raise MeasurementError("spacing needs the edges of four phases at both codes")
    balanced = [paired_mean(low, high, period / 8) for low, high in zip(phases_low, phases_high)]
    spacing = measure.phase_spacing(balanced)

    period_ps = period * 1e12
    gaps_ps = (np.mean(spacing.gaps_deg, axis=0) - 90.0) / 360.0 * period_ps
    return {
        "error_deg": spacing.error_deg,
        "worst_gap_ps": spacing.worst_error_deg / 360.0 * period_ps,
        "worst_gap_index": spacing.worst_gap,
        "gaps_ps": [float(gap) for gap in gaps_ps],
        "detector_offset_ps": (offset_low_ps + offset_high_ps) / 2,
    }
