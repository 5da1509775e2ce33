from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.special import gammaincc

IN_RANGE, SHORT, LONG = "in range", "short", "long"
COARSE_TOP, FINE_TOP, DUTY_TOP = 31, 255, 127
FINE_RESET = 128


class ModelError(RuntimeError):
    """A fit or a run of the loop model that cannot give its figure."""


# LINE

@dataclass(frozen=True)
class Line:
    """Line delay, tap 0 to tap 4, linear in the codes: D = D0 + c*Dc + f*Df."""

    offset_ps: float  # D0, both codes 0
    coarse_step_ps: float  # Dc
    fine_step_ps: float  # Df

    def delay_ps(self, coarse, fine):
        return self.offset_ps + coarse * self.coarse_step_ps + fine * self.fine_step_ps

    @property
    def coarse_in_fine(self):
        return self.coarse_step_ps / self.fine_step_ps

    def codes_for(self, delay_ps):
        """Coarse and fine codes nearest a delay, with the fine code near the middle."""
        coarse = int(np.clip(round((delay_ps - self.offset_ps - FINE_RESET * self.fine_step_ps)
                                   / self.coarse_step_ps), 0, COARSE_TOP))
        fine = int(np.clip(round((delay_ps - self.offset_ps - coarse * self.coarse_step_ps)
                                 / self.fine_step_ps), 0, FINE_TOP))
        return coarse, fine

    @classmethod
    def fit(cls, coarse, fine, delay_ps):
        """Least-squares fit of D0, Dc and Df to a code table."""
        coarse = np.asarray(coarse, dtype=float)
        fine = np.asarray(fine, dtype=float)
        delay_ps = np.asarray(delay_ps, dtype=float)
        if not (coarse.shape == fine.shape == delay_ps.shape) or coarse.ndim != 1:
            raise ModelError("code table columns differ in length")
        if not np.all(np.isfinite(delay_ps)):
            raise ModelError("code table holds NaN or infinite delays")
        if np.unique(coarse).size < 2 or np.unique(fine).size < 2:
            raise ModelError("code table must vary both codes")

        basis = np.column_stack([np.ones_like(coarse), coarse, fine])
        (offset, coarse_step, fine_step), *_ = np.linalg.lstsq(basis, delay_ps, rcond=None)
        if coarse_step <= 0 or fine_step <= 0:
            raise ModelError(f"fitted steps not positive (coarse {coarse_step:.3g} ps, fine {fine_step:.3g} ps)")
        return cls(float(offset), float(coarse_step), float(fine_step))


# RECEIVER AND DUTY DETECTOR

@dataclass(frozen=True)
class Receiver:
    """Duty shift of rx_dcc: high time grows by shift_up_ps per dcc_pu code, shrinks by shift_down_ps per dcc_pd code."""

    shift_up_ps: float = 2.0
    shift_down_ps: float = 2.0
    skew_ps: float = 0.0  # own high-time error at code 0

    def duty(self, duty_in, code, period_ps):
        shift_ps = code * (self.shift_up_ps if code > 0 else self.shift_down_ps)
        return duty_in + (self.skew_ps + shift_ps) / period_ps


@dataclass(frozen=True)
class Averager:
    """Ladder of equal RC sections, taken as unloaded first-order sections of tau/sections each."""

    tau_s: float = 30e-9  # Elmore time constant of the ladder
    sections: int = 3

    def transition(self, interval_s):
        """Phi and Gamma of x[n+1] = Phi x[n] + Gamma u over one interval with u held."""
        rate = self.sections / self.tau_s
        a = rate * (np.eye(self.sections, k=-1) - np.eye(self.sections))
        b = np.zeros(self.sections)
        b[0] = rate
        phi = expm(a * interval_s)
        gamma = np.linalg.solve(a, (phi - np.eye(self.sections)) @ b)
        return phi, gamma

    def settling_error(self, time_s):
        """Share of a step still missing at the output after time_s."""
        return gammaincc(self.sections, np.asarray(time_s) * self.sections / self.tau_s)


@dataclass(frozen=True)
class Comparator:
    """Threshold on inp - inn: residual + offset (sign swapped by chop) + hysteresis against the last decision."""

    offset_v: float = 3e-3  # cancels over a chopped pair
    residual_v: float = 0.0  # common to both chop states
    hysteresis_v: float = 0.0  # half the gap between rising and falling thresholds


# PHASE DETECTOR AND SAMPLER

@dataclass(frozen=True)
class PhaseDetector:
    offset_ps: float = 0.0  # tap 4 edge that reads balanced, late positive
    noise_ps: float = 0.5  # rms, tap 4 against tap 0


def wrapped_error_ps(delay_ps, period_ps):
    """Tap 4 rising edge less the nearest tap 0 rising edge."""
    return (delay_ps + period_ps / 2) % period_ps - period_ps / 2


def tap_samples(delay_ps, period_ps, duty):
    """Levels of taps 1 to 3 at the rising (r1 r2 r3) and falling (f1 f2 f3) edges of tap 0."""
    def level(time_ps):
        return int((time_ps % period_ps) < duty * period_ps)

    lags = [k * delay_ps / 4 for k in (1, 2, 3)]
    rise = tuple(level(-lag) for lag in lags)
    fall = tuple(level(duty * period_ps - lag) for lag in lags)
    return rise, fall


def range_verdict(rise, fall, active=True):
    if not active:
        return LONG
    rise_mid = rise in ((0, 0, 1), (0, 1, 1))
    fall_mid = fall in ((1, 1, 0), (1, 0, 0))
    if rise_mid and fall_mid:
        return IN_RANGE
    if rise == (0, 0, 0) and fall in ((1, 1, 1), (1, 1, 0), (1, 0, 0)):
        return SHORT
    if rise_mid and fall == (1, 1, 1):
        return SHORT
    return LONG


# LOOP PARAMETERS

# The defaults lie inside the line, receiver and averager budgets and stand in only
# until a corner's benches supply fitted values.
@dataclass(frozen=True)
class LoopParameters:
    line: Line = Line(1100.0, 60.0, 0.8)
    receiver: Receiver = Receiver()
    averager: Averager = Averager()
    comparator: Comparator = Comparator()
    detector: PhaseDetector = PhaseDetector()
    vdd: float = 1.2
    swallow_ratio: float = 1.0  # a stage swallows pulses once its delay exceeds this share of the narrower half period
    seed: int = 1
