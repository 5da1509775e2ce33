import numpy as np

from touqgen.measure import MeasurementError

COARSE_TOP, FINE_TOP = 31, 255
OFFSET_STEPS = 14  # preset fine code from the estimated lock code


def cycle_errors(cycle_starts, edge_times, errors, period, skip=1):
    """Mean phase error in each controller cycle, from the tap 4 edges that fall inside it.

    The first `skip` input periods of a cycle are left out, because a code that changes at the
    cycle's clk_ctl edge reaches the last stage only during the next input period. A cycle
    without an edge after the skipped ones raises MeasurementError.
    """
    starts = np.asarray(cycle_starts, dtype=float)
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if starts.ndim != 1 or starts.size < 2:
        raise MeasurementError("at least two cycle starts are needed")
    if np.any(np.diff(starts) <= 0):
        raise MeasurementError("cycle starts are not increasing")
    if edge_times.shape != errors.shape or edge_times.ndim != 1:
        raise MeasurementError("edge times and errors must be 1-D of equal length")
    if not (np.all(np.isfinite(edge_times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("edge times or errors hold NaN or infinite entries")

    means = []
    for begin, end in zip(starts[:-1], starts[1:]):
        chosen = (edge_times > begin + skip * period) & (edge_times <= end)
        if not chosen.any():
            raise MeasurementError(f"no tap 4 edge in the cycle from {begin:.6e} s to {end:.6e} s")
        means.append(float(np.mean(errors[chosen])))
    return np.array(means)


def first_crossing(error):
    """First cycle at which the error has reached zero or changed sign from its start."""
    error = np.asarray(error, dtype=float)
    if error.size < 2 or error[0] == 0:
        raise MeasurementError("a step response needs at least two cycles and a nonzero start")
    crossed = np.flatnonzero(np.sign(error) != np.sign(error[0]))
    if crossed.size == 0:
        raise MeasurementError(f"the error never crosses zero within {error.size} cycles")
    return int(crossed[0])


def model_error_pct(simulated, modelled):
    """Largest difference of the modelled from the simulated phase error, in % of the simulated step.

    Both series hold one error a controller cycle from the cycle in which the preset codes
    first drive the line (cycle 0). The difference is taken over cycles 0 to the later of
    the two first zero crossings, which is the slew of the bang-bang loop. Returns the
    figure and the last cycle compared.
    """
    simulated = np.asarray(simulated, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("phase errors hold NaN or infinite entries")
    if np.sign(simulated[0]) != np.sign(modelled[0]):
        raise MeasurementError(f"the model starts at {modelled[0]:.3g} and the simulation at "
                               f"{simulated[0]:.3g}, on opposite sides of lock")
    last = max(first_crossing(simulated), first_crossing(modelled))
    if last >= min(simulated.size, modelled.size):
        raise MeasurementError("the shorter series ends before the later crossing")
    difference = np.abs(modelled[:last + 1] - simulated[:last + 1])
    return float(100 * difference.max() / abs(simulated[0])), last


# PRESET SEARCH
def next_trial(coarse, found, low, high, coarse_in_fine, reach=8):
    """Decision of the preset search after a lock code `found` was interpolated between fine codes low and high.

    Returns (done, coarse, fine). A lock code anywhere in the fine range is accepted once it lies
    within `reach` codes of the simulated pair, and otherwise the pair moves to it. A lock code beyond an end of the
    fine range moves the coarse code by one; at coarse 0 or 31 the line cannot reach lock, which
    raises MeasurementError.
    """
    if not np.isfinite(found):
        raise MeasurementError(f"the lock code at coarse {coarse} is not a number")
    if found < -0.5:
        if coarse == 0:
            raise MeasurementError(f"the line is longer than one period at coarse 0, fine 0 "
                                   f"(lock would need fine {found:.1f})")
        return False, coarse - 1, int(np.clip(round(found + coarse_in_fine), 0, FINE_TOP))
    if found > FINE_TOP + 0.5:
        if coarse == COARSE_TOP:
            raise MeasurementError(f"the line is shorter than one period at coarse {COARSE_TOP}, fine {FINE_TOP} "
                                   f"(lock would need fine {found:.1f})")
        return False, coarse + 1, int(np.clip(round(found - coarse_in_fine), 0, FINE_TOP))
    fine = int(np.clip(round(found), 0, FINE_TOP))
    return low - reach <= found <= high + reach, coarse, fine


def preset_fine(fine, offset=OFFSET_STEPS):
    """Preset fine code `offset` steps below the estimated lock code, or above it where the range ends.

    The short side is preferred because the estimate from short fixed-code runs lies below the
    closed loop's lock code, so a start below it carries at least `offset` steps of error.
    """
    if not 0 <= fine <= FINE_TOP:
        raise MeasurementError(f"lock code fine {fine} is outside the fine range")
    return fine - offset if fine - offset >= 0 else fine + offset


# REFERENCE CYCLES
def divider_counts(tap0, cycle_starts):
    """Rising tap 0 edges in each controller cycle, which a divide-by-four gives as 4."""
    tap0 = np.asarray(tap0, dtype=float)
    starts = np.asarray(cycle_starts, dtype=float)
    if starts.ndim != 1 or starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise MeasurementError("at least two increasing cycle starts are needed")
    if tap0.ndim != 1 or not np.all(np.isfinite(tap0)):
        raise MeasurementError("tap 0 edges must be finite times")
    return np.diff(np.searchsorted(tap0, starts))


def corrections(error, fine, step):
    """Cycles whose phase error exceeds one fine step, and how many of them were corrected the wrong way.

    The error of cycle k decides the fine code change from cycle k+2 to k+3, the loop delay of
    three cycles. That change must be nonzero and of the opposite sign, since the code steps once
    a cycle until lock.
    """
    error = np.asarray(error, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if step <= 0:
        raise MeasurementError(f"fine step {step} is not positive")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(fine))):
        raise MeasurementError("errors or codes hold NaN or infinite entries")
    count = min(error.size, fine.size - 3)
    if count < 1:
        raise MeasurementError("too few cycles to see a correction")
    checked = wrong = 0
    for k in range(count):
        if abs(error[k]) < step:
            continue
        checked += 1
        move = fine[k + 3] - fine[k + 2]
        wrong += int(move == 0 or np.sign(move) == np.sign(error[k]))
    return checked, wrong


def table_codes(table, target_ps):
    """Coarse and fine code nearest a line delay, from a table holding fine 0 and 255 at several coarse codes.

    The delays at both fine ends are interpolated between the tabled coarse codes, and of the coarse
    codes that reach the target, the one whose fine code lies nearest mid-range is taken.
    """
    ends = {}
    for coarse, fine, delay in table:
        if fine in (0, FINE_TOP):
            ends.setdefault(int(coarse), {})[int(fine)] = float(delay)
    grid = sorted(coarse for coarse, pair in ends.items() if len(pair) == 2)
    if len(grid) < 2:
        raise MeasurementError("the table needs both fine ends at two coarse codes at least")
    lows = np.interp(np.arange(COARSE_TOP + 1), grid, [ends[coarse][0] for coarse in grid])
    highs = np.interp(np.arange(COARSE_TOP + 1), grid, [ends[coarse][FINE_TOP] for coarse in grid])
    if np.any(highs <= lows):
        raise MeasurementError("the fine code does not lengthen the line in the table")
    fines = (target_ps - lows) / (highs - lows) * FINE_TOP
    reach = np.flatnonzero((fines >= 0) & (fines <= FINE_TOP))
    if reach.size == 0:
        raise MeasurementError(f"no code reaches {target_ps:.1f} ps; the table spans "
                               f"{lows.min():.1f} to {highs.max():.1f} ps")
    coarse = int(reach[np.argmin(np.abs(fines[reach] - FINE_TOP / 2))])
    return coarse, int(round(fines[coarse]))
