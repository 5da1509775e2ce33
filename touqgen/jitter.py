import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
FINE_POINTS = 256


class JitterError(ValueError):
    """Sensitivities, noise densities or edge lists that cannot give a jitter figure."""


# THERMAL ESTIMATE

def kappa(peak_current, vdd, temp_c):
    """Thermal jitter constant in sqrt(s) of an inverter with the given peak current."""
    if peak_current <= 0 or vdd <= 0:
        raise JitterError(f"peak current {peak_current} A and supply {vdd} V must be positive")
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / (peak_current * vdd))


# SENSITIVITY FROM CHARGE KICKS

def reference_times(cycles, times, clean, neighbours=3):
    """Edge times that the clean cycles predict for every cycle.

    Each cycle takes a quadratic through its nearest clean cycles, so a slow start-up
    drift is removed from the kicked ones without a global fit.
    """
    cycles = np.asarray(cycles, dtype=float)
    times = np.asarray(times, dtype=float)
    clean = np.asarray(clean, dtype=bool)
    if cycles.shape != times.shape or clean.shape != times.shape or cycles.ndim != 1:
        raise JitterError("cycles, times and the clean mask must have one entry an edge")
    if not np.all(np.isfinite(times)):
        raise JitterError("edge times hold NaN or infinite values")
    if clean.sum() < neighbours:
        raise JitterError(f"{clean.sum()} clean edges, at least {neighbours} needed")
    known_cycles, known_times = cycles[clean], times[clean]
    predicted = np.empty_like(times)
    for index, cycle in enumerate(cycles):
        nearest = np.sort(np.argsort(np.abs(known_cycles - cycle), kind="stable")[:neighbours])
        fit = np.polyfit(known_cycles[nearest] - cycle, known_times[nearest], neighbours - 1)
        predicted[index] = fit[-1]
    return predicted


# NOISE DENSITIES

def split_density(freq, density):
    """White and low-frequency parts of one-sided noise densities, one row a bias point.

    The plateau is the lowest value of each row. Above the frequency of that minimum the
    whole density counts as white; below it, the excess over the plateau is the
    low-frequency (flicker) part.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.atleast_2d(np.asarray(density, dtype=float))
    if density.shape[-1] != freq.size or freq.size < 2:
        raise JitterError(f"densities of shape {density.shape} do not match {freq.size} frequencies")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise JitterError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("noise densities must be finite and not negative")
    lowest = density.argmin(axis=1)
    plateau = density[np.arange(density.shape[0]), lowest]
    below = freq[None, :] < freq[lowest][:, None]
    excess = density - plateau[:, None]
    return plateau, np.where(below, 0.0, excess), np.where(below, excess, 0.0)


# COMBINATION

@dataclass
class Source:
    """One node's sensitivity and noise over one switching window.

    offsets are times in s (increasing, window ends included, where the sensitivity must
    be zero), isf the edge shift per injected charge in s/C, density the one-sided
    current noise in A^2/Hz at each offset (rows) and frequency (columns).
    """
    offsets: np.ndarray
    isf: np.ndarray
    freq: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        self.isf = np.asarray(self.isf, dtype=float)
        self.freq = np.asarray(self.freq, dtype=float)
        self.density = np.atleast_2d(np.asarray(self.density, dtype=float))
        if self.offsets.ndim != 1 or self.offsets.size < 3:
            raise JitterError("a window needs at least three offsets")
        if np.any(np.diff(self.offsets) <= 0):
            raise JitterError("offsets must be strictly increasing")
        if self.isf.shape != self.offsets.shape:
            raise JitterError(f"{self.isf.size} sensitivities for {self.offsets.size} offsets")
        if self.density.shape != (self.offsets.size, self.freq.size):
            raise JitterError(f"densities of shape {self.density.shape} for {self.offsets.size} offsets "
                              f"and {self.freq.size} frequencies")
        if not np.all(np.isfinite(self.isf)):
            raise JitterError("sensitivities hold NaN or infinite values")


def _fine_grid(source):
    grid = np.linspace(source.offsets[0], source.offsets[-1], FINE_POINTS)
    weights = np.full(FINE_POINTS, grid[1] - grid[0])
    weights[[0, -1]] /= 2
    index = np.clip(np.searchsorted(source.offsets, grid, side="right") - 1, 0, source.offsets.size - 2)
    left, right = source.offsets[index], source.offsets[index + 1]
    share = (grid - left) / (right - left)
    blend = np.zeros((FINE_POINTS, source.offsets.size))
    blend[np.arange(FINE_POINTS), index] = 1 - share
    blend[np.arange(FINE_POINTS), index + 1] = share
    return grid, weights, blend, (index, share)


def _density_at(freq, density, wanted):
    """Densities (rows) at the wanted frequencies, interpolated on log-log axes, zero outside.

    A zero density becomes a tiny positive floor, so it stays negligible after interpolation.
    """
    wanted = np.abs(np.asarray(wanted, dtype=float))
    out = np.zeros(density.shape[:1] + wanted.shape)
    inside = (wanted >= freq[0]) & (wanted <= freq[-1])
    log_freq = np.log(freq)
    for row, values in enumerate(density):
        floor = max(values.max() * 1e-30, 1e-300)
        out[row][inside] = np.exp(np.interp(np.log(wanted[inside]), log_freq, np.log(np.maximum(values, floor))))
    return out


def white_psd(source, fin, plateau):
    """One-sided edge-time PSD in s^2/Hz of a frequency-flat density `plateau` (A^2/Hz a row).

    Every edge samples its own stretch of noise when the window is shorter than one
    period, so the PSD is flat: T times the integral of isf^2 * plateau.
    """
    period = 1 / fin
    if source.offsets[-1] - source.offsets[0] > period:
        raise JitterError(f"a window of {(source.offsets[-1] - source.offsets[0]) * 1e12:.0f} ps is longer than the period")
    grid, weights, blend, _ = _fine_grid(source)
    isf = blend @ source.isf
    level = blend @ np.asarray(plateau, dtype=float)
    return period * np.sum(weights * isf ** 2 * level)


def coloured_psd(source, fin, density, analysis_freq):
    """One-sided edge-time PSD in s^2/Hz at analysis_freq of a density that varies with frequency.

    Each frequency component of the noise is taken as stationary and scaled by the square
    root of the density at each bias point. The edges sample the noise once a period, so
    components at f + m*fin fold onto f; the sum runs over every m for which the density
    is known.
    """
    analysis_freq = np.asarray(analysis_freq, dtype=float)
    if np.any(analysis_freq <= 0) or np.any(analysis_freq > fin / 2 * (1 + 1e-9)):
        raise JitterError("analysis frequencies must lie in (0, fin/2]")
    grid, weights, blend, (index, share) = _fine_grid(source)
    isf = blend @ source.isf
    top = int(np.ceil(source.freq[-1] / fin)) + 1
    folds = np.arange(-top, top + 1) * fin
    amplitude = np.sqrt(_density_at(source.freq, density, analysis_freq[:, None] + folds))
    # The phase at f + m*fin splits into a factor of f and a factor of the fold.
    by_freq = np.exp(-2j * np.pi * np.outer(grid, analysis_freq)) * (weights * isf)[:, None]
    by_fold = np.exp(-2j * np.pi * np.outer(grid, folds))
    # Each fine point blends two offsets. Plain products keep this off the threaded BLAS, which
    # spins on small products on a shared machine.
    weight = share[:, None]
    psd = np.zeros(analysis_freq.size)
    for point, rows in enumerate(np.moveaxis(amplitude, 1, 0)):
        amplitude_fine = (1 - weight) * rows[index] + weight * rows[index + 1]
        spectrum = np.sum(by_freq[:, point, None] * amplitude_fine * by_fold, axis=0)
        psd[point] = np.sum(np.abs(spectrum) ** 2)
    return psd


@dataclass
class SourcePsd:
    white: np.ndarray
    flicker: np.ndarray


def source_psd(source, fin, analysis_freq):
    """White and low-frequency edge-time PSDs (one-sided, s^2/Hz) of one node."""
    plateau, high, low = split_density(source.freq, source.density)
    white = white_psd(source, fin, plateau) + coloured_psd(source, fin, high, analysis_freq)
    flicker = coloured_psd(source, fin, low, analysis_freq)
    return SourcePsd(white, flicker)


def band_grid(low, fin, points=160):
    """Analysis frequencies from low to half the input rate, log-spaced."""
    if not 0 < low < fin / 2:
        raise JitterError(f"band edge {low} Hz is not below half of {fin} Hz")
    return np.geomspace(low, fin / 2, points)


def integrate(freq, psd):
    """Variance (s^2) of a one-sided PSD over the analysis grid, trapezoidal."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or freq.size < 2:
        raise JitterError("frequencies and PSD must match and hold two points or more")
    return float(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(freq)))


def phase_noise_dbc(freq_in, psd):
    """Single-sideband phase noise in dBc/Hz of an edge-time PSD (s^2/Hz) at input rate freq_in."""
    return 10 * np.log10((2 * np.pi * freq_in) ** 2 * np.asarray(psd) / 2)


def removed_share(whole, rest, tolerance=0.01):
    """rms of the part that was removed from `whole` to leave `rest`, both rms of independent sums.

    A rest above the whole by more than `tolerance` of it means the parts were not independent.
    """
    if not (math.isfinite(whole) and math.isfinite(rest)) or whole < 0 or rest < 0:
        raise JitterError(f"rms figures {whole} and {rest} must be finite and not negative")
    if rest > whole * (1 + tolerance):
        raise JitterError(f"{rest:.4g} left after removing a part from {whole:.4g}")
    return math.sqrt(max(whole ** 2 - rest ** 2, 0.0))


# WORST CASE

def worst(figures, expected):
    """Key and value of the largest of {key: figure}, which must hold every expected key."""
    missing = [key for key in expected if key not in figures]
    if missing:
        raise JitterError(f"no figure for {', '.join(map(str, missing))}")
    values = {}
    for key, value in figures.items():
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise JitterError(f"figure {key} is {value!r}, not a number") from None
        if not math.isfinite(values[key]) or values[key] < 0:
            raise JitterError(f"figure {key} is {values[key]}")
    key = max(values, key=values.get)
    return key, values[key]
