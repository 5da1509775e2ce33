from pathlib import Path

import numpy as np
import pytest

from touqgen import measure
from touqgen.measure import MeasurementError, PhaseOrderError, WrdataError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 1 / 450e6
PS = 1e-12


def clock(time, rises, falls, ramp=30 * PS):
    """Trapezoid clock that crosses VDD/2 exactly at the given edge times."""
    points = [(time[0] - 1.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    points.append((time[-1] + 1.0, 0.0))
    knots, levels = zip(*points)
    return np.interp(time, knots, levels)


def grid(cycles, step=1.37 * PS):
    return np.arange(0.0, (cycles + 1) * PERIOD, step)


def quadrature(cycles, shifts=(0.0, 0.0, 0.0, 0.0), order=(0, 1, 2, 3)):
    """Rising edges of four phases, phase k at k/4 of a period plus shifts[k]."""
    start = 0.3 * PERIOD + PERIOD * np.arange(cycles)
    return [start + order[k] * PERIOD / 4 + shifts[k] for k in range(4)]


# EDGES

def test_edges_land_on_known_times():
    time = grid(6)
    rises = 0.2 * PERIOD + PERIOD * np.arange(5)
    falls = rises + 0.473 * PERIOD
    wave = clock(time, rises, falls)

    rising, falling = measure.clock_edges(time, wave, VDD / 2)
    assert rising == pytest.approx(rises, abs=1e-3 * PS)
    assert falling == pytest.approx(falls, abs=1e-3 * PS)


def test_threshold_off_centre_moves_edges_by_ramp_share():
    time = grid(3)
    rises = 0.2 * PERIOD + PERIOD * np.arange(2)
    wave = clock(time, rises, rises + PERIOD / 2, ramp=40 * PS)

    rising = measure.edge_times(time, wave, 0.75 * VDD, "rise")
    falling = measure.edge_times(time, wave, 0.75 * VDD, "fall")
    assert rising == pytest.approx(rises + 10 * PS, abs=1e-3 * PS)
    assert falling == pytest.approx(rises + PERIOD / 2 - 10 * PS, abs=1e-3 * PS)


def test_hysteresis_rejects_glitch():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float) * 10 * PS
    wave = np.array([0.0, 0.2, 0.65, 0.55, 0.65, 1.2, 1.2, 0.0, 0.0])

    assert measure.edge_times(time, wave, 0.6, "rise").size == 2
    glitch_free = measure.edge_times(time, wave, 0.6, "rise", hysteresis=0.2)
    assert glitch_free == pytest.approx([35 * PS], abs=1e-6 * PS)
    assert measure.edge_times(time, wave, 0.6, "fall", hysteresis=0.2).size == 1


def test_record_starting_high_gives_no_false_edge():
    time = grid(3)
    rises = np.array([-0.1, 0.9, 1.9]) * PERIOD
    wave = clock(time, rises, rises + PERIOD / 2)
    assert measure.edge_times(time, wave, VDD / 2, "rise") == pytest.approx(rises[1:], abs=1e-3 * PS)


@pytest.mark.parametrize("time, wave", [
    (np.linspace(0, 1e-9, 10), np.zeros(10)),
    (np.linspace(0, 1e-9, 10), np.full(10, np.nan)),
    (np.linspace(1e-9, 0, 10), np.linspace(0, VDD, 10)),
    (np.linspace(0, 1e-9, 10), np.linspace(0, VDD, 9)),
    (np.zeros(1), np.zeros(1)),
])
def test_bad_waveform_raises(time, wave):
    with pytest.raises(MeasurementError):
        measure.edge_times(time, wave, VDD / 2)


def test_bad_direction_raises():
    time = grid(2)
    with pytest.raises(MeasurementError):
        measure.edge_times(time, np.zeros_like(time), VDD / 2, "up")


# PERIOD AND DUTY

def test_period_and_duty_known():
    time = grid(8)
    rises = 0.1 * PERIOD + PERIOD * np.arange(8)
    wave = clock(time, rises, rises + 0.473 * PERIOD)
    rising, falling = measure.clock_edges(time, wave, VDD / 2, hysteresis=0.1)

    assert measure.period(rising) == pytest.approx(PERIOD, rel=1e-6)
    assert measure.duty_pct(rising, falling) == pytest.approx(47.3, abs=1e-3)

    # swapping the edges must show the complement
    swapped = measure.duty_pct(falling, rising)
    assert swapped == pytest.approx(52.7, abs=1e-3)


def test_duty_per_cycle():
    rising = np.arange(4) * PERIOD
    falling = rising[:3] + np.array([0.40, 0.55, 0.50]) * PERIOD
    assert measure.duty_cycles_pct(rising, falling) == pytest.approx([40.0, 55.0, 50.0], abs=1e-9)


@pytest.mark.parametrize("falling", [
    np.array([0.5, 2.5]) * PERIOD,
    np.array([0.3, 0.6, 1.5, 2.5]) * PERIOD,
])
def test_duty_with_missing_or_extra_edge_raises(falling):
    rising = np.arange(4) * PERIOD
    with pytest.raises(MeasurementError):
        measure.duty_cycles_pct(rising, falling)


@pytest.mark.parametrize("rising", [[1e-9], [2e-9, 1e-9], [0.0, np.nan, 2e-9]])
def test_periods_reject_bad_edges(rising):
    with pytest.raises(MeasurementError):
        measure.periods(rising)


# SPACING

def test_ideal_spacing_is_zero():
    result = measure.phase_spacing(quadrature(5))
    assert result.error_deg == pytest.approx(0.0, abs=1e-9)
    assert result.gaps_deg == pytest.approx(np.full((4, 4), 90.0))


def test_spacing_with_one_phase_shifted():
    degree = PERIOD / 360
    result = measure.phase_spacing(quadrature(5, shifts=(0, 0, 1.5 * degree, 0)))

    # clk_180 late widens the 90 to 180 gap and narrows the next one
    assert result.gaps_deg[0] == pytest.approx([90.0, 91.5, 88.5, 90.0])
    assert result.error_deg == pytest.approx(1.5)


def shifts_for(errors):
    """Phase shifts in degrees that give gaps of 90 plus errors (which sum to zero)."""
    return (0.0, *np.cumsum(errors[:3]))


@pytest.mark.parametrize("errors, gap", [
    ((2.0, -0.5, -0.7, -0.8), 0),
    ((-0.8, -0.7, -0.5, 2.0), 3),
    ((-2.0, 0.5, 0.7, 0.8), 0),
    ((0.8, 0.7, 0.5, -2.0), 3),
    ((0.3, -1.1, 0.4, 0.4), 1),
])
def test_spacing_worst_gap_either_order(errors, gap):
    degree = PERIOD / 360
    shifts = tuple(shift * degree for shift in shifts_for(errors))
    result = measure.phase_spacing(quadrature(4, shifts=shifts))
    assert result.gaps_deg[1] == pytest.approx(90.0 + np.array(errors))
    assert result.worst_gap == gap
    assert result.worst_error_deg == pytest.approx(errors[gap])


@pytest.mark.parametrize("worst_cycle", [0, 3])
def test_spacing_worst_cycle_either_order(worst_cycle):
    degree = PERIOD / 360
    phases = [edges.copy() for edges in quadrature(5)]
    for cycle, errors in ((worst_cycle, (-0.4, 1.2, -0.4, -0.4)), (3 - worst_cycle, (0.7, -0.3, -0.2, -0.2))):
        for k, shift in enumerate(shifts_for(errors)):
            phases[k][cycle] += shift * degree
    result = measure.phase_spacing(phases)
    assert result.worst_cycle == worst_cycle
    assert result.worst_gap == 1
    assert result.worst_error_deg == pytest.approx(1.2, abs=1e-6)


def test_swapped_i_and_q_raises():
    # the wire named clk_0 carries Q and the one named clk_90 carries I
    phases = quadrature(4, order=(1, 0, 2, 3))
    with pytest.raises(PhaseOrderError, match="out of order"):
        measure.phase_spacing(phases)


def test_swapped_180_and_270_raises():
    with pytest.raises(PhaseOrderError):
        measure.phase_spacing(quadrature(4, order=(0, 1, 3, 2)))


def test_spacing_needs_four_phases():
    with pytest.raises(MeasurementError):
        measure.phase_spacing(quadrature(4)[:3])


# PHASE ERROR AND DITHER

@pytest.mark.parametrize("offset", [7 * PS, -5 * PS])
def test_phase_error_sign(offset):
    tap0 = 0.2e-9 + PERIOD * np.arange(10)
    tap4 = tap0[:-1] + PERIOD + offset

    times, errors = measure.phase_errors(tap0, tap4)
    assert times == pytest.approx(tap4)
    assert errors == pytest.approx(np.full(9, offset), abs=1e-6 * PS)


def test_phase_error_per_cycle():
    tap0 = PERIOD * np.arange(6)
    wander = np.array([3.0, -2.0, 1.0, 0.0, -4.0]) * PS
    _, errors = measure.phase_errors(tap0, tap0[1:] + wander)
    assert errors == pytest.approx(wander, abs=1e-6 * PS)


def test_phase_error_from_waveforms():
    time = grid(6)
    rises = 0.2 * PERIOD + PERIOD * np.arange(6)
    tap0 = clock(time, rises, rises + PERIOD / 2)
    tap4 = clock(time, rises - 4 * PS, rises + PERIOD / 2 - 4 * PS)
    _, errors = measure.phase_errors(measure.edge_times(time, tap0, VDD / 2),
                                     measure.edge_times(time, tap4, VDD / 2))
    assert errors == pytest.approx(np.full(6, -4 * PS), abs=1e-3 * PS)


def test_phase_error_frequency_mismatch_raises():
    tap0 = PERIOD * np.arange(10)
    with pytest.raises(MeasurementError):
        measure.phase_errors(tap0, 0.9 * PERIOD * np.arange(10))


def test_phase_error_near_half_period_raises():
    tap0 = PERIOD * np.arange(10)
    with pytest.raises(MeasurementError):
        measure.phase_errors(tap0, tap0[1:] + 0.48 * PERIOD)


def test_dither_over_window():
    times = np.arange(10.0)
    values = np.array([9.0, -7.0, 1.0, 2.0, -1.0, 1.5, 0.0, 2.0, -0.5, 1.0])
    assert measure.dither_pp(times, values) == pytest.approx(16.0)
    assert measure.dither_pp(times, values, 2.0, 9.0) == pytest.approx(3.0)
    assert measure.dither_pp(times, values[::-1], 0.0, 7.0) == pytest.approx(3.0)


@pytest.mark.parametrize("start, stop", [(5.0, 5.0), (6.0, 3.0), (-1.0, 4.0), (2.0, 12.0)])
def test_dither_bad_window_raises(start, stop):
    with pytest.raises(MeasurementError):
        measure.dither_pp(np.arange(10.0), np.zeros(10), start, stop)


# WRDATA FILES

def test_wrdata_reads_and_measures():
    table = measure.read_wrdata(CASES / "wrdata_clock.txt", required=("time", "v(tap0)", "v(tap4)"))
    assert sorted(table) == ["time", "v(tap0)", "v(tap4)"]
    assert table["time"].size == 81

    tap0 = measure.edge_times(table["time"], table["V(TAP0)"], VDD / 2)
    tap4 = measure.edge_times(table["time"], table["v(tap4)"], VDD / 2)
    assert tap0 == pytest.approx([0.5e-9, 2.5e-9], abs=1e-3 * PS)
    assert tap4 - tap0 == pytest.approx([20 * PS, 20 * PS], abs=1e-3 * PS)


def test_wrdata_missing_column_raises():
    with pytest.raises(WrdataError, match="v\\(tap2\\)"):
        measure.read_wrdata(CASES / "wrdata_clock.txt", required=("time", "v(tap2)"))
    table = measure.read_wrdata(CASES / "wrdata_clock.txt")
    with pytest.raises(WrdataError):
        table["v(tap2)"]


def test_wrdata_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "no_such_file.txt")


def test_wrdata_truncated_raises():
    with pytest.raises(WrdataError, match="truncated"):
        measure.read_wrdata(CASES / "wrdata_truncated.txt")


def test_wrdata_garbled_raises():
    with pytest.raises(WrdataError, match="line 31"):
        measure.read_wrdata(CASES / "wrdata_garbled.txt")


def test_wrdata_short_last_row_raises(tmp_path):
    lines = (CASES / "wrdata_clock.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError, match="2 values"):
        measure.read_wrdata(path)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " 0.0 1.0\n 1.0 2.0\n",
    " time v(a) v(a)\n 0.0 1.0 1.0\n",
    " time v(a)\n 0.0 nan\n",
    " time v(a)\n 0.0 1.0\n\n 1.0 2.0\n",
])
def test_wrdata_malformed_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WrdataError):
        measure.read_wrdata(path)
