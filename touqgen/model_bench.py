from dataclasses import dataclass, replace

import numpy as np
from scipy.special import gammainccinv

from touqgen import line as line_bench
from touqgen import measure, model, rtl_loop, spice
from touqgen.model import Averager, Comparator, Line, LoopParameters, ModelError, Receiver

CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "averager", "comparator"]
FREQUENCY_HZ = 450e6
DUTIES_IN = (0.50, 0.45, 0.55)
FAST_STARTS = ((600e6, 0.45), (600e6, 0.35))  # top of the input range, with a short high pulse
DRIFT_K = 40.0
TEMP_RANGE_C = (-40.0, 125.0)

# A line transient costs several seconds, so the table is a coarse grid at both fine
# ends with a fine sweep at mid coarse, and the drift runs take only the lock codes.
COARSE_GRID = (0, 8, 16, 24, 31)
FINE_SWEEP = (64, 192)
NOMINAL_POINTS = ([(coarse, fine) for coarse in COARSE_GRID for fine in (0, 255)]
                  + [(16, fine) for fine in FINE_SWEEP])

RX_CODES = (0, 1, 16, 64, 127, -1, -16, -64, -127)
RX_DRIFT_CODES = (0, 127, -127)  # the fit takes its shifts from the ends and its skew from code 0
STOP_LEVELS = (False, True)  # input stopped low, high
CLK_CTL_HZ = 150e6
COMPARATOR_RAMP_V = 10e-3  # either side of vmid
COMPARATOR_DECISIONS = 50  # each way
COARSE_STATE = 1  # sequencer state of the coarse search


# CODE TABLE FIT

def check_code_table(coarse, fine, delay_ps):
    """Code table as float arrays; raises ModelError when it is garbled or not monotonic."""
    try:
        coarse, fine, delay_ps = (np.asarray(column, dtype=float) for column in (coarse, fine, delay_ps))
    except (TypeError, ValueError) as error:
        raise ModelError(f"code table is not numeric: {error}") from None
    if coarse.ndim != 1 or not coarse.shape == fine.shape == delay_ps.shape:
        raise ModelError("code table columns differ in length")
    if coarse.size < 4:
        raise ModelError(f"code table holds {coarse.size} rows, at least 4 needed")
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine)) and np.all(np.isfinite(delay_ps))):
        raise ModelError("code table holds NaN or infinite entries")
    if np.any(coarse != np.round(coarse)) or np.any(fine != np.round(fine)):
        raise ModelError("code table holds codes that are not whole numbers")
    if coarse.min() < 0 or coarse.max() > model.COARSE_TOP or fine.min() < 0 or fine.max() > model.FINE_TOP:
        raise ModelError("code table holds codes outside 0..31 coarse or 0..255 fine")
    if np.any(delay_ps <= 0):
        raise ModelError("code table holds a delay that is not positive")
    codes = set(zip(coarse.tolist(), fine.tolist()))
    if len(codes) != coarse.size:
        raise ModelError("code table lists a code pair twice")

    # monotonic along each code with the other held
    for held, swept, name in ((fine, coarse, "coarse"), (coarse, fine, "fine")):
        for value in np.unique(held):
            chosen = np.flatnonzero(held == value)
            order = chosen[np.argsort(swept[chosen])]
            if np.any(np.diff(delay_ps[order]) <= 0):
                raise ModelError(f"line delay does not rise with the {name} code at {value:g} of the other")
    return coarse, fine, delay_ps


def fit_line(coarse, fine, delay_ps):
    """Linear line model of a code table and its worst residual in ps."""
    coarse, fine, delay_ps = check_code_table(coarse, fine, delay_ps)
    line = Line.fit(coarse, fine, delay_ps)
    residual = delay_ps - np.array([line.delay_ps(c, f) for c, f in zip(coarse, fine)])
    return line, float(np.max(np.abs(residual)))


def tempco(base_ps, drifted_ps, delta_k):
    """Relative line delay change per kelvin between two runs at the same codes."""
    if delta_k == 0:
        raise ModelError("drift needs a temperature step")
    if not (base_ps > 0 and drifted_ps > 0):
        raise ModelError(f"line delays {base_ps} and {drifted_ps} ps are not both positive")
    return (drifted_ps / base_ps - 1.0) / delta_k


# RECEIVER FIT

def fit_receiver(codes, high_ps, reference_high_ps, period_ps):
    """Edge shift per code each way and own skew from output high times against signed duty codes.

    The shifts are taken over the whole range (code 0 to each end), so the model keeps the
    receiver's range; the skew is the output high time at code 0 less that of its input.
    """
    codes = np.asarray(codes, dtype=float)
    high_ps = np.asarray(high_ps, dtype=float)
    if codes.ndim != 1 or codes.shape != high_ps.shape:
        raise ModelError("receiver codes and high times differ in length")
    if not (np.all(np.isfinite(high_ps)) and np.isfinite(reference_high_ps)):
        raise ModelError("receiver high times hold NaN or infinite entries")
    if np.count_nonzero(codes == 0) != 1 or codes.max() <= 0 or codes.min() >= 0:
        raise ModelError("receiver table needs code 0 once and codes of both signs")
    if np.unique(codes).size != codes.size:
        raise ModelError("receiver table lists a code twice")
    if np.any(high_ps <= 0) or np.any(high_ps >= period_ps):
        raise ModelError("receiver high time outside 0 to one period")

    order = np.argsort(codes)
    if np.any(np.diff(high_ps[order]) <= 0):
        raise ModelError("receiver high time does not rise with the signed duty code")
    zero = high_ps[codes == 0][0]
    top, bottom = np.argmax(codes), np.argmin(codes)
    shift_up = (high_ps[top] - zero) / codes[top]
    shift_down = (zero - high_ps[bottom]) / -codes[bottom]
    return Receiver(float(shift_up), float(shift_down), float(zero - reference_high_ps))


# AVERAGER FIT

SETTLING_LEVELS = (0.5, 0.1, 0.01, 0.004)  # share of the step still missing


def settling_tau(time, source, output, vdd, sections=3, levels=SETTLING_LEVELS):
    """Time constant of the model's ladder that settles no faster than the measured step response.

    The step starts where `source` rises through vdd/2. For each level, the time at which the
    output is within that share of vdd gives one time constant of the model's equal-section
    ladder; the largest is returned with all of them. The deepest level is half a code of the
    largest duty step, where the controller's waits end.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    try:
        start = measure.edge_times(time, source, vdd / 2, "rise", vdd / 10)[0]
    except measure.MeasurementError as error:
        raise ModelError(f"averager step not found: {error}") from None
    if output.shape != time.shape or not np.all(np.isfinite(output)):
        raise ModelError("averager output holds NaN entries or differs in length from time")
    missing = 1.0 - output / vdd
    if missing[time <= start][-1] < 0.98:
        raise ModelError(f"averager output starts at {1 - missing[time <= start][-1]:.3f} of vdd, not near 0")
    if missing.min() < -0.01:
        raise ModelError(f"averager output overshoots to {1 - missing.min():.3f} of vdd")

    taus = []
    for level in levels:
        # last time the output was still short of this level
        outside = np.flatnonzero(missing > level)
        if outside.size == 0 or outside[-1] == missing.size - 1:
            raise ModelError(f"averager output does not settle to within {level:g} of vdd; run longer")
        k = outside[-1]
        fraction = (missing[k] - level) / (missing[k] - missing[k + 1])
        settled = time[k] + fraction * (time[k + 1] - time[k]) - start
        taus.append(sections * settled / gammainccinv(sections, level))
    return max(taus), taus


# COMPARATOR FIT

def _flip(inputs, decisions, rising):
    """Input midway between the last decision before the single flip and the first after it."""
    half = "rising" if rising else "falling"
    after = rising
    if decisions[0] == after or decisions[-1] != after:
        raise ModelError(f"comparator decisions do not flip along the {half} ramp")
    first = int(np.argmax(decisions == after))
    if not np.all(decisions[first:] == after):
        raise ModelError(f"comparator decisions flip more than once along the {half} ramp")
    return float(0.5 * (inputs[first - 1] + inputs[first]))


def ramp_thresholds(time, clock, difference, output, vdd):
    """Input difference at which the decisions flip on the rising and on the falling half of a triangle.

    Each decision is read at the next rising clock edge, just before that edge's own
    decision can reach the output.
    """
    time = np.asarray(time, dtype=float)
    try:
        edges = measure.edge_times(time, clock, vdd / 2, "rise", vdd / 10)
    except measure.MeasurementError as error:
        raise ModelError(f"comparator clock: {error}") from None
    if edges.size < 8:
        raise ModelError(f"comparator clock has {edges.size} rising edges, too few")
    decisions = np.interp(edges[1:], time, output) > vdd / 2
    inputs = np.interp(edges[:-1], time, difference)
    peak = int(np.argmax(inputs))
    if peak < 2 or peak > inputs.size - 3:
        raise ModelError("comparator input is not a triangle")
    return (_flip(inputs[:peak + 1], decisions[:peak + 1], True),
            _flip(inputs[peak:], decisions[peak:], False))


def fit_comparator(chop0, chop1):
    """Offset, its residual after chopping, and hysteresis from the (rising, falling) thresholds of each chop state.

    With chop = 1 the inputs are swapped inside, so an input offset changes sign against
    inp - inn and cancels over a pair; what is common to both states does not.
    """
    centre0, centre1 = np.mean(chop0), np.mean(chop1)
    offset = 0.5 * (centre0 - centre1)
    residual = 0.5 * (centre0 + centre1)
    hysteresis = 0.25 * ((chop0[0] - chop0[1]) + (chop1[0] - chop1[1]))
    return Comparator(float(offset), float(residual), float(hysteresis)), float(residual), float(hysteresis)


# DECKS

def _preamble(corner, title):
    lines = [title, f".include {corner.header}"]
    if corner.netlist is not None:
        lines.append(f".include {corner.netlist}")
    lines += [".option method=trap", "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    return "\n".join(lines) + "\n"


def _bits(prefix, width):
    return " ".join(f"{prefix}_{k}" for k in range(width))


def _code_sources(prefix, width):
    return "".join(f"V{prefix}_{k} {prefix}_{k} 0 0\n" for k in range(width))


def _alter_code(prefix, width, code, vdd):
    return "".join(f"alter V{prefix}_{k} dc = {vdd if code >> k & 1 else 0}\n" for k in range(width))


def receiver_deck(corner, frequency_hz=FREQUENCY_HZ, codes=RX_CODES, cycles=6):
    """Receiver from a 50 ohm source with 60 ps edges into a delay stage, one run a duty code."""
    period = 1 / frequency_hz
    edge = 60e-12
    text = _preamble(corner, "* receiver edge shift against duty code")
    text += (
        f"Vclk clk_src 0 PULSE(0 {{vdd}} 0.2n {edge} {edge} {period / 2 - edge} {period})\n"
        "Rclk clk_src clk_in 50\n"
        f"Xrx clk_in out {_bits('pu', 7)} {_bits('pd', 7)} vdd vss rx_dcc\n"
        f"Xstage out tap {' '.join(['vss'] * 13)} vdd vss delay_stage\n"
        "Xbuffer tap clk_out buffer_mid vdd vss out_buffer\n"
        "Xsense buffer_mid sense vdd vss sense_buffer\n"
        "Cout clk_out vss 40f\n"
        "Csense sense vss 10f\n"
        + _code_sources("pu", 7) + _code_sources("pd", 7)
        + ".control\nset wr_singlescale\nset wr_vecnames\n"
    )
    for index, code in enumerate(codes):
        text += _alter_code("pu", 7, max(code, 0), corner.vdd)
        text += _alter_code("pd", 7, max(-code, 0), corner.vdd)
        text += f"tran 1p {cycles * period + 0.2e-9:.6g} 0 {period / 100:.4g}\n"
        text += f"wrdata rx_{index:02d}.dat v(clk_in) v(out)\n"
    return text + ".endc\n.end\n"


def detector_deck(corner, ramp_v=COMPARATOR_RAMP_V, decisions=COMPARATOR_DECISIONS, clock_hz=CLK_CTL_HZ):
    """Averager step response and comparator triangles in both chop states, in one netlist.

    The averager under test is fed by the sense path from a step and loaded by an estimated
    comparator input. A comparator there would start with its input at 0 V, where the operating
    point fails on a singular matrix. The comparator under test sees a triangle through one
    averager on each input, so its kickback meets the source impedance that it has in the loop.
    """
    period = 1 / clock_hz
    peak = (decisions + 1) * period
    stop = (2 * decisions + 2) * period
    edge = 60e-12
    low, high = f"{{vdd/2-{ramp_v}}}", f"{{vdd/2+{ramp_v}}}"
    text = _preamble(corner, "* averager time constant and comparator threshold")
    text += (
        f"Vclk clk_src 0 PULSE(0 {{vdd}} {period / 2} {edge} {edge} {period / 2 - edge} {period})\n"
        "Rclk clk_src clk 50\n"
        "Vchop chop 0 0\n"
        "Vmid mid 0 {vdd/2}\n"

        # averager step
        f"Vstep step_src 0 PULSE(0 {{vdd}} {period} {edge} {edge} 1 2)\n"
        "Rstep step_src step 50\n"
        "Xbuffer step step_out buffer_mid vdd vss out_buffer\n"
        "Cbuffer step_out vss 40f ; serializer input\n"
        "Xsense buffer_mid sensed vdd vss sense_buffer\n"
        "Xaverager sensed averaged vdd vss averager\n"
        "Cload averaged vss 10f ; comparator input pair, estimated\n"

        # comparator triangle on inp
        f"Vramp ramp_src 0 PWL(0 {low} {period} {low} {peak} {high} {stop} {low})\n"
        "Xfeed_p ramp_src inp vdd vss averager\n"
        "Xfeed_n mid inn vdd vss averager\n"
        "Xdut clk chop inp inn out vdd vss comparator\n"
        "Cout out vss 5f\n"

        ".control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 1p {stop:.6g} 0 {period / 100:.4g}\n"
        "wrdata detector_chop0.dat v(clk) v(sensed) v(averaged) v(inp) v(inn) v(out)\n"
        f"alter Vchop dc = {corner.vdd}\n"
        f"tran 1p {stop:.6g} 0 {period / 100:.4g}\n"
        "wrdata detector_chop1.dat v(clk) v(inp) v(inn) v(out)\n"
        ".endc\n.end\n"
    )
    return text


# MEASUREMENTS

def high_time_ps(time, wave, vdd, skip_s):
    """Mean high time of a clock over its whole cycles after skip_s."""
    try:
        rising, falling = measure.clock_edges(time, wave, vdd / 2, vdd / 10)
        rising = rising[rising > skip_s]
        falling = falling[falling > rising[0]] if rising.size else falling
        return 1e12 * measure.period(rising) * measure.duty_pct(rising, falling) / 100
    except measure.MeasurementError as error:
        raise ModelError(f"clock high time: {error}") from None


def receiver_high_times(corner, frequency_hz, codes, name):
    """Input and output high times in ps at each duty code, from one receiver deck in its own folder."""
    folder = corner.folder / name
    spice.run_deck(receiver_deck(corner, frequency_hz, codes), folder, name)
    skip = 2 / frequency_hz
    reference, high = [], []
    for index in range(len(codes)):
        table = spice.read_wrdata(folder / f"rx_{index:02d}.dat", ("time", "v(clk_in)", "v(out)"))
        reference.append(high_time_ps(table["time"], table["v(clk_in)"], corner.vdd, skip))
        high.append(high_time_ps(table["time"], table["v(out)"], corner.vdd, skip))
    return float(np.mean(reference)), high


def measure_receiver(corner, frequency_hz=FREQUENCY_HZ, codes=RX_CODES):
    reference, high = receiver_high_times(corner, frequency_hz, codes, "receiver")
    receiver = fit_receiver(codes, high, reference, 1e12 / frequency_hz)
    steps = {code: value for code, value in zip(codes, high)}
    return receiver, {
        "rx_shift_up_ps": receiver.shift_up_ps,
        "rx_shift_down_ps": receiver.shift_down_ps,
        "rx_skew_ps": receiver.skew_ps,
        "rx_range_up_ps": steps[max(codes)] - steps[0],
        "rx_range_down_ps": steps[0] - steps[min(codes)],
        "rx_step_up_ps": steps[1] - steps[0],
        "rx_step_down_ps": steps[0] - steps[-1],
    }


def measure_receiver_drift(corner, nominal, frequency_hz=FREQUENCY_HZ, drift_k=DRIFT_K):
    """Receiver fitted at each drift temperature that the range allows, by drift sign, and its skew's move."""
    receivers, figures = {}, {}
    for sign, name, temp in drift_temperatures(corner.temp, drift_k):
        header = corner.folder / f"receiver_{name}_header.spice"
        header.write_text(f".include {corner.header}\n.temp {temp:g}\n")
        reference, high = receiver_high_times(replace(corner, header=header), frequency_hz, RX_DRIFT_CODES,
                                              f"receiver_{name}")
        receivers[sign] = fit_receiver(RX_DRIFT_CODES, high, reference, 1e12 / frequency_hz)
        figures[f"rx_skew_drift_{name}_ps"] = receivers[sign].skew_ps - nominal.skew_ps
    return receivers, figures


def measure_detector(corner):
    folder = corner.folder / "detector"
    spice.run_deck(detector_deck(corner), folder, "detector")
    vdd = corner.vdd
    thresholds = []
    for chop in (0, 1):
        table = spice.read_wrdata(folder / f"detector_chop{chop}.dat",
                                  ("time", "v(clk)", "v(inp)", "v(inn)", "v(out)"))
        if chop == 0:
            tau, taus = settling_tau(table["time"], table["v(sensed)"], table["v(averaged)"], vdd)
        difference = table["v(inp)"] - table["v(inn)"]
        thresholds.append(ramp_thresholds(table["time"], table["v(clk)"], difference, table["v(out)"], vdd))
    comparator, residual, hysteresis = fit_comparator(*thresholds)
    return Averager(tau), comparator, {
        "averager_tau_ns": tau * 1e9,
        "averager_tau_half_ns": taus[0] * 1e9,
        "comparator_offset_mv": comparator.offset_v * 1e3,
        "comparator_residual_mv": residual * 1e3,
        "comparator_hysteresis_mv": hysteresis * 1e3,
    }


def _sweep(corner, points, name, temp=None):
    """Line delay in ps at each (coarse, fine), with the corner's temperature overridden when temp is given."""
    if temp is not None:
        header = corner.folder / f"{name}_header.spice"
        header.write_text(f".include {corner.header}\n.temp {temp:g}\n")
        corner = replace(corner, header=header)
    try:
        found = line_bench.sweep(points, corner, name)
    except line_bench.LineError as error:
        raise ModelError(str(error)) from None
    return {(point.coarse, point.fine): delay * 1e12 for point, delay in found.items()}


def drift_temperatures(temp, drift_k=DRIFT_K):
    """(sign, name, temperature) of each drift that stays within the temperature range.

    At the ends of the range the corner is already as hot or as cold as the specification
    allows, so the die can drift only one way there.
    """
    found = [(sign, name, temp + sign * drift_k) for sign, name in ((+1, "hot"), (-1, "cold"))
             if TEMP_RANGE_C[0] <= temp + sign * drift_k <= TEMP_RANGE_C[1]]
    if not found:
        raise ModelError(f"no drift of {drift_k:g} K from {temp:g} C stays within the temperature range")
    return found


def probe_points(lock):
    """The lock codes, a fine code 64 away and the neighbouring coarse code, for the steps at each temperature."""
    coarse, fine = lock
    return [lock, (coarse, fine - 64 if fine >= 128 else fine + 64),
            (coarse - 1 if coarse == model.COARSE_TOP else coarse + 1, fine)]


def drifted_line(nominal, probe, base, found):
    """The nominal line with its steps and its delay at the lock codes moved as the probe points moved.

    The fine and coarse steps scale with their local slopes between the two temperatures, and the
    offset is set so that the lock codes drift by the measured share.
    """
    lock, fine_probe, coarse_probe = probe
    slopes = []
    for other in (fine_probe, coarse_probe):
        before, after = base[other] - base[lock], found[other] - found[lock]
        if not (before * (other[0] - lock[0] + other[1] - lock[1]) > 0 and after * before > 0):
            raise ModelError(f"line delay does not rise from {lock} to {other} at both temperatures")
        slopes.append(after / before)
    fine_step = nominal.fine_step_ps * slopes[0]
    coarse_step = nominal.coarse_step_ps * slopes[1]
    at_lock = nominal.delay_ps(*lock) * found[lock] / base[lock]
    return Line(at_lock - lock[0] * coarse_step - lock[1] * fine_step, coarse_step, fine_step)


def measure_line(corner, frequency_hz=FREQUENCY_HZ, drift_k=DRIFT_K):
    """Nominal line fit, and the line after a step of drift_k each way that the temperature range allows."""
    table = _sweep(corner, NOMINAL_POINTS, "line_nominal")
    coarse, fine, delay = (np.array(column) for column in zip(*[(c, f, d) for (c, f), d in table.items()]))
    nominal, residual = fit_line(coarse, fine, delay)
    lock = nominal.codes_for(1e12 / frequency_hz)
    probe = probe_points(lock)

    base = _sweep(corner, probe, "line_lock")
    drifted, drift, figures = {}, {}, {}
    for sign, name, temp in drift_temperatures(corner.temp, drift_k):
        found = _sweep(corner, probe, f"line_{name}", temp)
        drifted[sign] = drifted_line(nominal, probe, base, found)
        drift[sign] = found[lock] - base[lock]
        figures[f"drift_{name}_ps"] = drift[sign]
        figures[f"tempco_{name}_ppm_per_k"] = tempco(base[lock], found[lock], sign * drift_k) * 1e6
        figures[f"coarse_in_fine_{name}"] = drifted[sign].coarse_in_fine
    worst = max(abs(value) for value in drift.values())

    figures.update({
        "line_offset_ps": nominal.offset_ps,
        "coarse_step_ps": nominal.coarse_step_ps,
        "fine_step_ps": nominal.fine_step_ps,
        "coarse_in_fine": nominal.coarse_in_fine,
        "line_fit_error_ps": residual,
        "lock_coarse": lock[0],
        "lock_fine": lock[1],
        "lock_delay_ps": base[lock],
        "drift_coarse_steps": worst / nominal.coarse_step_ps,
        "drift_limit_coarse_steps": 1 + 0.5 * model.FINE_TOP / nominal.coarse_in_fine,
    })
    return nominal, drifted, figures


# KEPT CODES AFTER STANDBY
# The die can sit at any temperature before standby, so the kept codes can sit anywhere on the
# code grid. Each case puts the centred fine code at 128 + position * N by a small temperature
# offset before standby, keeps the same delay at every coarse code whose fine code lies inside the
# range, and drifts 40 K from there. The line's offset and steps are taken linear in temperature
# on each side of the corner, between the nominal fit and the drifted lines.

POSITIONS = (-0.45, -0.225, 0.0, 0.225, 0.45)
FINE_MARGIN = 2  # kept fine codes stay this far inside the range


@dataclass(frozen=True)
class RelockCase:
    sign: int  # drift direction
    position: float
    coarse: int  # kept codes
    fine: int
    offset_k: float  # die temperature before standby, from the corner's
    before: Line
    after: Line


def line_at(nominal, drifted, offset_k, drift_k=DRIFT_K):
    """The line at a temperature offset from the corner, where a side without its own drift uses the other's slope."""
    if offset_k == 0:
        return nominal
    side = 1 if offset_k > 0 else -1
    end = side if side in drifted else -side
    share = offset_k / (end * drift_k)
    return Line(*(value + share * (far - value) for value, far in
                  ((nominal.offset_ps, drifted[end].offset_ps), (nominal.coarse_step_ps, drifted[end].coarse_step_ps),
                   (nominal.fine_step_ps, drifted[end].fine_step_ps))))


def standby_offset(nominal, drifted, temp, period_ps, coarse, fine, sign, drift_k=DRIFT_K):
    """Temperature offset at which (coarse, fine) is the lock code, or None when it or the drift leaves the range."""
    for side in (1, -1):
        slope = (line_at(nominal, drifted, side, drift_k).delay_ps(coarse, fine) - nominal.delay_ps(coarse, fine)) * side
        offset = (period_ps - nominal.delay_ps(coarse, fine)) / slope
        if offset * side >= 0:
            break
    else:
        return None
    low, high = TEMP_RANGE_C
    if not (low <= temp + offset <= high and low <= temp + offset + sign * drift_k <= high):
        return None
    return offset


def relock_cases(nominal, drifted, temp, period_ps, drift_k=DRIFT_K, positions=POSITIONS):
    """Kept codes and the lines before and after standby for each drift direction and position."""
    if not drifted:
        raise ModelError("no drift measured")
    centre = nominal.codes_for(period_ps)[0]
    cases = []
    for sign in sorted(drifted, reverse=True):
        for position in positions:
            found = []
            for coarse in range(max(centre - 2, 0), min(centre + 2, model.COARSE_TOP) + 1):
                fine = model.FINE_RESET + position * nominal.coarse_in_fine
                offset = standby_offset(nominal, drifted, temp, period_ps, coarse, fine, sign, drift_k)
                if offset is not None:
                    found.append((abs(offset), coarse, offset))
            if not found:
                raise ModelError(f"no temperature puts the lock at position {position:g} with {sign * drift_k:+g} K of drift")
            _, coarse, offset = min(found)
            before = line_at(nominal, drifted, offset, drift_k)
            after = line_at(nominal, drifted, offset + sign * drift_k, drift_k)

            # the same delay at every coarse code that leaves the fine code in range
            delay = before.delay_ps(coarse, model.FINE_RESET + position * nominal.coarse_in_fine)
            for kept_coarse in range(model.COARSE_TOP + 1):
                kept = round((delay - before.offset_ps - kept_coarse * before.coarse_step_ps) / before.fine_step_ps)
                if FINE_MARGIN <= kept <= model.FINE_TOP - FINE_MARGIN:
                    cases.append(RelockCase(sign, position, kept_coarse, kept, offset, before, after))
    return cases


# LOCK TIMES FROM THE RTL

def lock_times(loop, parameters, drifted, temp, receivers=None, frequency_hz=FREQUENCY_HZ, duties=DUTIES_IN,
               drift_k=DRIFT_K, stop_levels=STOP_LEVELS):
    """Worst cold lock over the input duties and worst relock over duties, drifts, kept codes and the
    level at which the input stopped, from the RTL loop.

    During standby the receiver moves to receivers[sign] for a drift of that sign, or stays as it
    is when none is given. The duty error as lock rises is the worst over every relock.
    """
    receivers = receivers or {}
    period_ps = 1e12 / frequency_hz
    cold = {duty: rtl_loop.cold_lock(loop, parameters, frequency_hz, duty, f"cold_{duty * 100:.0f}")
            for duty in duties}
    cases = relock_cases(parameters.line, drifted, temp, period_ps, drift_k)

    relocks = []
    for duty in duties:
        preset = (int(cold[duty]["lock_step"]), int(cold[duty]["lock_duty_code"]))
        for index, case in enumerate(cases):
            for stop_high in stop_levels:
                name = f"relock_{duty * 100:.0f}_{index:03d}_{'high' if stop_high else 'low'}"
                found = rtl_loop.relock(loop, parameters, frequency_hz, duty, (case.coarse, case.fine) + preset,
                                        case.before, case.after, name, receiver_after=receivers.get(case.sign),
                                        stop_high=stop_high)
                relocks.append((found["relock_ns"], duty, case, stop_high, found))

    worst_cold = max(duties, key=lambda duty: cold[duty]["lock_ns"])
    relock_ns, relock_duty, case, stop_high, found = max(relocks, key=lambda item: item[0])
    faults = [cold[duty]["lock_duty_fault"] for duty in duties] + [item[4]["relock_duty_fault"] for item in relocks]
    fallbacks = [item for item in relocks if int(item[4]["relock_states"]) & (1 << COARSE_STATE)]
    rise_error = max(abs(item[4]["relock_rise_duty_pct"] - 50.0) for item in relocks)
    receiver = receivers.get(case.sign, parameters.receiver)
    return {
        "cold_lock_us": cold[worst_cold]["lock_ns"] / 1e3,
        "cold_lock_cycles": cold[worst_cold]["lock_cycles"],
        "cold_lock_duty_in_pct": 100 * worst_cold,
        "lock_duty_error_pct": max(abs(cold[duty]["lock_duty_pct"] - 50.0) for duty in duties),
        "coarse_step_n": cold[worst_cold]["lock_step"],
        "relock_us": relock_ns / 1e3,
        "relock_cycles": found["relock_cycles"],
        "relock_drift_k": case.sign * drift_k,
        "relock_offset_k": case.offset_k,
        "relock_position": case.position,
        "relock_kept_coarse": case.coarse,
        "relock_kept_fine": case.fine,
        "relock_coarse_moved": found["relock_coarse"] - found["kept_coarse"],
        "relock_duty_in_pct": 100 * relock_duty,
        "relock_stopped_high": int(stop_high),
        "relock_rx_skew_drift_ps": receiver.skew_ps - parameters.receiver.skew_ps,
        "relock_rise_duty_error_pct": rise_error,
        "relock_cases": len(relocks),
        "relock_fallbacks": len(fallbacks),
        "duty_fault": int(any(faults)),
    }


def fast_starts(loop, parameters, starts=FAST_STARTS):
    """Cold lock at 600 MHz with a narrow high pulse, which a line locked at two periods or a stopped tap 4 would show."""
    figures = {}
    for frequency_hz, duty in starts:
        prefix = f"cold_{frequency_hz / 1e6:.0f}_{duty * 100:.0f}"
        found = rtl_loop.cold_lock(loop, parameters, frequency_hz, duty, prefix)
        figures[f"{prefix}_us"] = found["lock_ns"] / 1e3
        figures[f"{prefix}_line_periods"] = found["lock_line_periods"]
        figures[f"{prefix}_duty_pct"] = found["lock_duty_pct"]
        figures[f"{prefix}_duty_fault"] = found["lock_duty_fault"]
    return figures


# BENCH

def fit_blocks(corner):
    """Measure the blocks at a corner in its run folder: fitted loop parameters, drifted lines and
    receivers by drift sign, figures."""
    line, drifted, figures = measure_line(corner)
    receiver, found = measure_receiver(corner)
    figures.update(found)
    receivers, found = measure_receiver_drift(corner, receiver)
    figures.update(found)
    averager, comparator, found = measure_detector(corner)
    figures.update(found)
    parameters = LoopParameters(line=line, receiver=receiver, averager=averager, comparator=comparator,
                                vdd=corner.vdd)
    return parameters, drifted, receivers, figures

