import numpy as np

from touqgen.measure import MeasurementError

COARSE_TOP, FINE_TOP = 31, 255
OFFSET_STEPS = 16  # preset fine code from the estimated lock code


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
    """Preset fine code `offset` steps from lock, on the long side where the fine range allows it."""
    if not 0 <= fine <= FINE_TOP:
        raise MeasurementError(f"lock code fine {fine} is outside the fine range")
    return fine + offset if fine + offset <= FINE_TOP else fine - offset
