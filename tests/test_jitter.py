import math

import numpy as np
import pytest

from touqgen import jitter

FIN = 500e6
WIDTH = 200e-12
PEAK = 2e-4             # s/C at the top of a triangular sensitivity
FREQ = np.geomspace(1e3, 30e9, 60)


def triangle(density_row, width=WIDTH, points=9):
    offsets = np.linspace(0, width, points)
    isf = PEAK * (1 - np.abs(offsets - width / 2) / (width / 2))
    return jitter.Source(offsets, isf, FREQ if density_row.size == FREQ.size else np.geomspace(1e3, 1e8, density_row.size),
                         np.tile(density_row, (points, 1)))


# THERMAL ESTIMATE

def test_kappa_of_the_budget_peak_current():
    # 2 mA at 1.14 V and 125 C, the line's budget, gives about 2.2e-9 sqrt(s)
    assert jitter.kappa(2e-3, 1.14, 125) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 398.15 / 2.28e-3))
    assert jitter.kappa(2e-3, 1.14, 125) == pytest.approx(2.196e-9, rel=1e-3)
    assert jitter.kappa(1e-3, 1.14, 125) == pytest.approx(jitter.kappa(2e-3, 1.14, 125) * math.sqrt(2))


def test_kappa_refuses_a_dead_inverter():
    with pytest.raises(jitter.JitterError):
        jitter.kappa(0.0, 1.14, 125)


# WHITE NOISE

def test_white_noise_over_the_whole_band_gives_half_the_isf_energy():
    level = 1e-22
    source = triangle(np.full(FREQ.size, level))
    flat = jitter.white_psd(source, FIN, np.full(source.offsets.size, level))
    freq = jitter.band_grid(1.0, FIN)
    variance = jitter.integrate(freq, np.full(freq.size, flat))
    # integral of isf^2 over a triangle is PEAK^2 * WIDTH / 3
    assert variance == pytest.approx(0.5 * level * PEAK ** 2 * WIDTH / 3, rel=1e-6)


def test_white_noise_in_a_part_of_the_band_scales_with_its_width():
    level = 1e-22
    source = triangle(np.full(FREQ.size, level))
    flat = jitter.white_psd(source, FIN, np.full(source.offsets.size, level))
    freq = jitter.band_grid(FIN / 4, FIN)
    variance = jitter.integrate(freq, np.full(freq.size, flat))
    assert variance == pytest.approx(0.25 * level * PEAK ** 2 * WIDTH / 3, rel=1e-6)


def test_folded_sum_of_a_flat_density_agrees_with_the_time_integral():
    level = 1e-22
    source = triangle(np.full(FREQ.size, level))
    freq = jitter.band_grid(1e4, FIN, points=12)
    folded = jitter.coloured_psd(source, FIN, source.density, freq)
    flat = jitter.white_psd(source, FIN, np.full(source.offsets.size, level))
    assert folded == pytest.approx(np.full(freq.size, flat), rel=0.01)


def test_white_estimate_follows_the_density_at_each_offset():
    # noise only in the second half of the window sees half the isf energy
    level = 1e-22
    source = triangle(np.full(FREQ.size, level), points=9)
    plateau = np.where(source.offsets > WIDTH / 2, level, 0.0)
    plateau[4] = level / 2
    half = jitter.white_psd(source, FIN, plateau)
    whole = jitter.white_psd(source, FIN, np.full(source.offsets.size, level))
    assert half == pytest.approx(whole / 2, rel=0.02)


# FLICKER NOISE

def test_flicker_below_the_fold_gives_the_log_of_the_band():
    # B/f up to 100 MHz, below fin/2, so nothing folds: variance = B (area of isf)^2 ln(f2/f1)
    corner = 1e-16
    freq = np.geomspace(1e3, 1e8, 41)
    points = 9
    offsets = np.linspace(0, WIDTH, points)
    isf = PEAK * (1 - np.abs(offsets - WIDTH / 2) / (WIDTH / 2))
    source = jitter.Source(offsets, isf, freq, np.tile(corner / freq, (points, 1)))
    analysis = np.geomspace(1e4, 1e8, 400)
    variance = jitter.integrate(analysis, jitter.coloured_psd(source, FIN, source.density, analysis))
    area = PEAK * WIDTH / 2
    assert variance == pytest.approx(corner * area ** 2 * math.log(1e4), rel=0.01)


def test_flicker_folding_matches_a_direct_sum():
    corner = 1e-16
    level = corner / FREQ
    source = triangle(level)
    analysis = jitter.band_grid(1e4, FIN, points=200)
    variance = jitter.integrate(analysis, jitter.coloured_psd(source, FIN, source.density, analysis))

    # the triangle's transform is (PEAK*WIDTH/2) sinc^2(nu*WIDTH/2); sum the folds directly
    expected_psd = np.zeros(analysis.size)
    for fold in range(-70, 71):
        nu = np.abs(analysis + fold * FIN)
        inside = (nu >= FREQ[0]) & (nu <= FREQ[-1])
        transform = PEAK * WIDTH / 2 * np.sinc(nu * WIDTH / 2) ** 2
        expected_psd += np.where(inside, corner / np.maximum(nu, 1.0) * transform ** 2, 0.0)
    expected = jitter.integrate(analysis, expected_psd)
    assert variance == pytest.approx(expected, rel=0.02)
    # the folded part is real but smaller than the in-band part
    in_band = corner * (PEAK * WIDTH / 2) ** 2 * math.log(FIN / 2 / 1e4)
    assert in_band < expected < 2 * in_band


# SPLITTING A DENSITY

def test_split_finds_plateau_and_flicker():
    white, corner = 1e-22, 1e-16
    density = white + corner / FREQ
    plateau, high, low = jitter.split_density(FREQ, density)
    assert plateau[0] == pytest.approx(white, rel=1e-5)
    assert low[0, 0] == pytest.approx(corner / FREQ[0], rel=1e-5)
    assert np.all(high == 0)


def test_split_keeps_a_rise_at_high_frequency_as_white():
    white, corner = 1e-22, 1e-16
    density = white + corner / FREQ + white * (FREQ / 1e10) ** 2
    plateau, high, low = jitter.split_density(FREQ, density)
    assert high[0, -1] > white
    assert low[0, -1] == 0
    assert np.allclose(plateau[:, None] + high + low, density)


def test_split_refuses_negative_or_garbled_densities():
    with pytest.raises(jitter.JitterError):
        jitter.split_density(FREQ, -np.ones(FREQ.size))
    with pytest.raises(jitter.JitterError):
        jitter.split_density(FREQ, np.ones(FREQ.size - 1))
    with pytest.raises(jitter.JitterError):
        jitter.split_density(FREQ[::-1], np.ones(FREQ.size))


# SENSITIVITY FROM EDGE TIMES

def test_reference_removes_a_start_up_drift():
    period = 1.6e-9
    cycles = np.arange(2, 60)
    drift = 5e-12 * 0.8 ** cycles
    clean = (cycles < 8) | ((cycles - 8) % 4 == 3)
    shift = np.where(clean, 0.0, 1e-12 * np.sin(cycles))
    times = cycles * period + 3e-10 + drift + shift
    found = times - jitter.reference_times(cycles, times, clean)
    assert np.max(np.abs(found[cycles >= 8] - shift[cycles >= 8])) < 0.02e-12


def test_reference_refuses_too_few_clean_edges_or_a_bad_edge():
    cycles = np.arange(10)
    times = cycles * 1e-9
    with pytest.raises(jitter.JitterError):
        jitter.reference_times(cycles, times, cycles == 3)
    times[4] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.reference_times(cycles, times, cycles % 2 == 0)


# GARBLED SOURCES

def test_source_refuses_mismatched_shapes():
    with pytest.raises(jitter.JitterError):
        jitter.Source([0, 1e-10, 2e-10], [0, 1, 0], FREQ, np.ones((2, FREQ.size)))
    with pytest.raises(jitter.JitterError):
        jitter.Source([0, 2e-10, 1e-10], [0, 1, 0], FREQ, np.ones((3, FREQ.size)))
    with pytest.raises(jitter.JitterError):
        jitter.Source([0, 1e-10, 2e-10], [0, np.nan, 0], FREQ, np.ones((3, FREQ.size)))


def test_window_longer_than_a_period_is_refused():
    source = triangle(np.full(FREQ.size, 1e-22), width=3e-9)
    with pytest.raises(jitter.JitterError):
        jitter.white_psd(source, FIN, np.full(source.offsets.size, 1e-22))


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s^2/Hz at 500 MHz: (2 pi 5e8)^2 * 1e-30 / 2 = 4.93e-12, -113.1 dBc/Hz
    assert jitter.phase_noise_dbc(FIN, 1e-30) == pytest.approx(-113.07, abs=0.01)


# WORST CASE

def test_worst_picks_the_larger_figure_in_either_order():
    assert jitter.worst({45: 1.31, 55: 1.12}, (45, 55)) == (45, 1.31)
    assert jitter.worst({45: 1.12, 55: 1.31}, (45, 55)) == (55, 1.31)
    assert jitter.worst({55: 1.31, 45: 1.12}, (45, 55)) == (55, 1.31)


def test_worst_refuses_a_missing_or_garbled_figure():
    with pytest.raises(jitter.JitterError):
        jitter.worst({45: 1.2}, (45, 55))
    with pytest.raises(jitter.JitterError):
        jitter.worst({}, (45, 55))
    with pytest.raises(jitter.JitterError):
        jitter.worst({45: 1.2, 55: float("nan")}, (45, 55))
    with pytest.raises(jitter.JitterError):
        jitter.worst({45: 1.2, 55: None}, (45, 55))
    with pytest.raises(jitter.JitterError):
        jitter.worst({45: 1.2, 55: -0.5}, (45, 55))


def test_removed_share_adds_in_quadrature():
    assert jitter.removed_share(5.0, 3.0) == pytest.approx(4.0)
    assert jitter.removed_share(1.0, 1.0) == 0.0
    assert jitter.removed_share(1.0, 1.005) == 0.0


def test_removed_share_refuses_a_rest_above_the_whole_or_garbage():
    with pytest.raises(jitter.JitterError):
        jitter.removed_share(3.0, 5.0)
    with pytest.raises(jitter.JitterError):
        jitter.removed_share(float("nan"), 1.0)
