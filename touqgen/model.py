import argparse
import csv
from dataclasses import dataclass, field
from pathlib import Path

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
    tempco_per_k: float = 1.5e-3  # estimate until the line bench measures drift

    def delay_ps(self, coarse, fine, delta_temp_k=0.0):
        nominal = self.offset_ps + coarse * self.coarse_step_ps + fine * self.fine_step_ps
        return nominal * (1.0 + self.tempco_per_k * delta_temp_k)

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
    def fit(cls, coarse, fine, delay_ps, tempco_per_k=1.5e-3):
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
        return cls(float(offset), float(coarse_step), float(fine_step), tempco_per_k)


def read_code_table(path):
    """Columns coarse, fine and delay_ps of a code table in CSV."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"code table {path} does not exist")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ModelError(f"code table {path} holds no rows")
    try:
        return tuple(np.array([float(row[name]) for row in rows]) for name in ("coarse", "fine", "delay_ps"))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"code table {path} is not coarse, fine, delay_ps: {error}") from None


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
    offset_v: float = 3e-3  # referred to inp - inn

    def duty_hi(self, average_v, vmid_v, chop):
        # Chopping swaps the inputs, so the offset changes sign against the signal.
        offset = self.offset_v if chop == 0 else -self.offset_v
        return bool(average_v - vmid_v > offset)


# PHASE DETECTOR AND SAMPLER

@dataclass(frozen=True)
class PhaseDetector:
    offset_ps: float = 0.0  # tap 4 edge that reads balanced, late positive
    noise_ps: float = 0.5  # rms, tap 4 against tap 0

    def up(self, delay_ps, period_ps, rng):
        error = wrapped_error_ps(delay_ps, period_ps) - self.offset_ps + self.noise_ps * rng.standard_normal()
        return bool(error < 0)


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


# CONTROLLER SETTINGS AND LOOP PARAMETERS

@dataclass(frozen=True)
class ControllerSettings:
    window: int = 64
    loop_wait: int = 3  # decisions skipped after a code change
    samples: int = 8  # decisions a trial
    startup_cycles: int = 34
    restart_cycles: int = 4  # divider release and lost synchronizer after the input returns
    relock_limit: int = 200
    verdict_repeat: int = 4  # same short or long verdict in a row that restarts the search in tracking
    vote_period: int = 4
    duty_design_tau_s: float = 40e-9  # averager at the slow corner, sets the duty waits
    fastest_cycle_s: float = 1 / 150e6
    duty_steps: tuple = (64, 32, 16, 8, 4, 2, 1, 1)  # the second unit step is the redundant one

    def duty_wait(self, step):
        """Cycles for the design averager to settle a step of `step` codes to half a code."""
        averager = Averager(self.duty_design_tau_s)
        cycles = 0
        while step * averager.settling_error(cycles * self.fastest_cycle_s) > 0.5:
            cycles += 1
        return cycles


# The defaults lie inside the line, receiver and averager budgets and stand in only
# until a corner's benches supply fitted values.
@dataclass(frozen=True)
class LoopParameters:
    line: Line = Line(1100.0, 60.0, 0.8)
    receiver: Receiver = Receiver()
    averager: Averager = Averager()
    comparator: Comparator = Comparator()
    detector: PhaseDetector = PhaseDetector()
    controller: ControllerSettings = ControllerSettings()
    vdd: float = 1.2
    swallow_ratio: float = 1.0  # a stage swallows pulses once its delay exceeds this share of the narrower half period
    seed: int = 1


# ANALOG SIDE

@dataclass
class Decisions:
    up: bool
    rise: tuple
    fall: tuple
    active: bool
    duty_hi: bool
    chop: int
    verdict: str


class Analog:
    """Blocks around the controller, sampled once a controller cycle."""

    def __init__(self, parameters, frequency_hz, duty_in=0.5, averager_start=0.0):
        self.parameters = parameters
        self.set_frequency(frequency_hz)
        self.duty_in = duty_in
        self.delta_temp_k = 0.0
        self.rng = np.random.default_rng(parameters.seed)
        self.averager = np.full(parameters.averager.sections, averager_start * parameters.vdd)
        self.last_up = False

    def set_frequency(self, frequency_hz):
        self.period_ps = 1e12 / frequency_hz
        self.cycle_s = 4 / frequency_hz
        self.phi, self.gamma = self.parameters.averager.transition(self.cycle_s)

    def delay_ps(self, coarse, fine):
        return self.parameters.line.delay_ps(coarse, fine, self.delta_temp_k)

    def duty(self, duty_code):
        return self.parameters.receiver.duty(self.duty_in, duty_code, self.period_ps)

    def error_ps(self, coarse, fine):
        return wrapped_error_ps(self.delay_ps(coarse, fine), self.period_ps)

    def sample(self, coarse, fine, duty_code, chop):
        """Advance one controller cycle at the live codes and return the decisions at its end."""
        p = self.parameters
        delay = self.delay_ps(coarse, fine)
        duty = float(np.clip(self.duty(duty_code), 0.0, 1.0))

        # averager on sense buffer 0
        self.averager = self.phi @ self.averager + self.gamma * (p.vdd * duty)
        duty_hi = p.comparator.duty_hi(self.averager[-1], p.vdd / 2, chop)

        # line, sampler and phase detector
        active = delay / 4 < p.swallow_ratio * min(duty, 1 - duty) * self.period_ps
        rise, fall = tap_samples(delay, self.period_ps, duty)
        if active:
            self.last_up = p.detector.up(delay, self.period_ps, self.rng)
        verdict = range_verdict(rise, fall, active)
        return Decisions(self.last_up, rise, fall, active, duty_hi, chop, verdict)

    def standby(self, delta_temp_k):
        """Input stopped low: the averager drains and the line drifts."""
        self.averager[:] = 0.0
        self.delta_temp_k += delta_temp_k


# CONTROLLER

class LockDetector:
    """Share of up decisions over blocks of `window` decisions."""

    def __init__(self, window):
        self.window = window
        self.reset()

    def reset(self):
        self.count = 0
        self.ones = 0
        self.locked = False

    def update(self, up):
        self.count += 1
        self.ones += int(up)
        if self.count < self.window:
            return self.locked
        share = self.ones / self.window
        if not self.locked and 0.15 <= share <= 0.85:
            self.locked = True
        elif self.locked and not 0.05 <= share <= 0.95:
            self.locked = False
        self.count = self.ones = 0
        return self.locked


class Controller:
    """Cycle model of the controller sequence.

    step() takes the decision register of one clk_ctl edge and sets the code
    registers; the caller applies them one cycle later, which with the decision
    register gives the loop delay of three cycles.
    """

    def __init__(self, settings):
        self.settings = settings
        self.coarse, self.fine, self.duty_code = 0, FINE_RESET, 0
        self.coarse_step = 80  # N, reset value until measured
        self.chop = 0
        self.calibrated = False
        self.duty_done = False
        self.duty_fault = False
        self.state = "reset"
        self.cycles = 0
        self.fallbacks = 0
        self.lock = LockDetector(settings.window)
        self.duty_waits = {step: settings.duty_wait(step) for step in (1, 2, 4, 8, 16, 32, 64, 128)}
        self.sequence = self._start(self._cold())
        self.duty = self._start(self._duty_loop(search=True))

    @property
    def locked(self):
        return self.lock.locked

    @staticmethod
    def _start(generator):
        next(generator)
        return generator

    def step(self, decisions):
        self.cycles += 1
        self.sequence.send(decisions)
        self.duty.send(decisions)
        self.chop ^= 1

    def preset(self, coarse, fine, coarse_step, duty_code):
        """Track-from-preset command: load the codes, mark calibrated, acquire with the lock window open."""
        self.coarse, self.fine, self.coarse_step, self.duty_code = coarse, fine, coarse_step, duty_code
        self.calibrated = True
        self.duty_done = True
        self.sequence = self._start(self._track())
        self.duty = self._start(self._duty_loop(search=False))

    def lose(self):
        """Loss of input: codes kept, lock dropped; relock or cold start when the clock returns."""
        self.lock.reset()
        self.state = "standby"
        if self.calibrated:
            self.sequence = self._start(self._relock())
            self.duty = self._start(self._duty_loop(search=False, settle=self.duty_waits[128]))
        else:
            self.sequence = self._start(self._cold())
            self.duty = self._start(self._duty_loop(search=True))

    # line sequence

    def _idle(self, cycles):
        for _ in range(cycles):
            yield

    def _trial(self, coarse, fine):
        """Codes held for the loop delay, then eight decisions; returns (more delay wanted, in range)."""
        self.coarse, self.fine = coarse, fine
        yield from self._idle(self.settings.loop_wait)
        verdicts = []
        ups = 0
        for _ in range(self.settings.samples):
            decisions = yield
            verdicts.append(decisions.verdict)
            ups += decisions.up

        # A long reading wins over a short one, because a stopped line can show either.
        if LONG in verdicts:
            more = False
        elif SHORT in verdicts:
            more = True
        else:
            more = ups > self.settings.samples // 2
        return more, all(verdict == IN_RANGE for verdict in verdicts)

    def _coarse_search(self):
        self.state = "coarse search"
        coarse = 0
        for bit in reversed(range(5)):
            trial = coarse | (1 << bit)
            more, _ = yield from self._trial(trial, FINE_RESET)
            if more:
                coarse = trial
        return coarse

    def _fine_search(self, coarse, state="fine search"):
        self.state = state
        fine = 0
        for bit in reversed(range(8)):
            trial = fine | (1 << bit)
            more, _ = yield from self._trial(coarse, trial)
            if more:
                fine = trial
        return fine

    def _calibrate_line(self):
        coarse = yield from self._coarse_search()
        fine = yield from self._fine_search(coarse)

        # N from the fine code that gives the same delay one coarse code up
        if coarse < COARSE_TOP:
            above = yield from self._fine_search(coarse + 1, "step measurement")
            self.coarse_step = max(fine - above, 1)
        else:
            below = yield from self._fine_search(coarse - 1, "step measurement")
            self.coarse_step = max(below - fine, 1)
        self.coarse, self.fine = coarse, fine

    def _cold(self):
        self.calibrated = False
        self.lock.reset()
        self.coarse, self.fine = 0, FINE_RESET
        self.state = "start-up"
        yield from self._idle(self.settings.startup_cycles)
        yield from self._calibrate_line()
        yield from self._track()

    def _relock(self):
        deadline = self.cycles + self.settings.relock_limit
        self.state = "restart"
        yield from self._idle(self.settings.restart_cycles)

        # kept codes centred on the fine range, one update a cycle
        self.state = "centring"
        half = self.coarse_step // 2
        while self.fine > FINE_RESET + half and self.coarse < COARSE_TOP:
            self.coarse, self.fine = self.coarse + 1, self.fine - self.coarse_step
            yield
        while self.fine + half < FINE_RESET and self.coarse > 0:
            self.coarse, self.fine = self.coarse - 1, self.fine + self.coarse_step
            yield

        # kept coarse code and one either side
        self.state = "coarse check"
        kept = self.coarse
        checks = []
        for coarse in range(max(kept - 1, 0), min(kept + 1, COARSE_TOP) + 1):
            more, in_range = yield from self._trial(coarse, self.fine)
            checks.append((coarse, more, in_range))
        wanting_more = [coarse for coarse, more, in_range in checks if in_range and more]
        wanting_less = [coarse for coarse, more, in_range in checks if in_range and not more]
        if wanting_more:
            chosen = max(wanting_more)
        elif wanting_less:
            chosen = min(wanting_less)
        else:
            self.fallbacks += 1
            return (yield from self._cold())

        self.coarse, self.fine = chosen, (yield from self._fine_search(chosen))
        yield from self._track(deadline)
        return (yield from self._cold())

    def _track(self, deadline=None):
        """Fine tracking with carries; returns only when a relock misses its deadline."""
        self.state = "tracking"
        self.lock.reset()
        repeat, last_verdict = 0, IN_RANGE
        votes, phase = 0, 0
        while True:
            decisions = yield
            if not self.calibrated and self.duty_done:
                self.calibrated = True

            # range check
            if decisions.verdict == IN_RANGE:
                repeat = 0
            else:
                repeat = repeat + 1 if decisions.verdict == last_verdict else 1
            last_verdict = decisions.verdict
            if repeat >= self.settings.verdict_repeat:
                self.lock.reset()
                yield from self._calibrate_line()
                return (yield from self._track())

            locked = self.lock.update(decisions.up)
            if deadline is not None and not locked and self.cycles >= deadline:
                self.fallbacks += 1
                return
            self.state = "locked" if locked else "tracking"

            # one step a cycle, or once locked one step per vote of four
            if not locked:
                self._fine_step(+1 if decisions.up else -1)
                votes = phase = 0
                continue
            votes += decisions.up
            phase += 1
            if phase == self.settings.vote_period:
                if 2 * votes != phase:
                    self._fine_step(+1 if 2 * votes > phase else -1)
                votes = phase = 0

    def _fine_step(self, direction):
        fine = self.fine + direction
        if fine > FINE_TOP and self.coarse < COARSE_TOP:
            self.coarse, self.fine = self.coarse + 1, fine - self.coarse_step
        elif fine < 0 and self.coarse > 0:
            self.coarse, self.fine = self.coarse - 1, fine + self.coarse_step
        else:
            self.fine = int(np.clip(fine, 0, FINE_TOP))

    # duty loop

    def _duty_decision(self, code, settle, chops=(0, 1)):
        """Set the duty code, wait for the averager, and return the decisions of the chop states asked for."""
        self.duty_code = code
        yield from self._idle(self.settings.loop_wait + settle)
        found = {}
        while len(found) < len(chops):
            decisions = yield
            if decisions.chop in chops:
                found[decisions.chop] = decisions.duty_hi
        return [found[chop] for chop in chops]

    def _duty_pair(self, code, settle):
        """+1 when both chop states read high, -1 when both read low, 0 when they differ."""
        high = yield from self._duty_decision(code, settle)
        return int(high[0]) + int(high[1]) - 1

    def _duty_loop(self, search, settle=0):
        if search:
            yield from self._duty_search()
        else:
            yield from self._idle(settle)
        while True:
            verdict = yield from self._duty_pair(self.duty_code, self.duty_waits[1])
            self.duty_code = int(np.clip(self.duty_code - verdict, -DUTY_TOP, DUTY_TOP))

    def _duty_search(self):
        """Signed successive approximation, then the flip code of each chop state and their mean."""
        self.duty_done = False
        self.duty_fault = False

        # coarse walk with a redundant unit step
        code = 0
        verdict = yield from self._duty_pair(code, self.duty_waits[128])
        for step in self.settings.duty_steps:
            if verdict == 0:
                break
            code = int(np.clip(code - verdict * step, -DUTY_TOP, DUTY_TOP))
            verdict = yield from self._duty_pair(code, self.duty_waits[step])

        # flip code of each chop state, then their mean as the final rounding
        edges = []
        for chop in (0, 1):
            (high,) = yield from self._duty_decision(code, self.duty_waits[1], (chop,))
            direction = -1 if high else +1
            while True:
                if abs(code + direction) > DUTY_TOP:
                    self.duty_fault = True
                    break
                code += direction
                (now,) = yield from self._duty_decision(code, self.duty_waits[1], (chop,))
                if now != high:
                    break
            if self.duty_fault:
                break
            edges.append(code if direction > 0 else code + 1)

        if not self.duty_fault:
            self.duty_code = (edges[0] + edges[1]) // 2
        self.duty_done = True


# LOOP

@dataclass
class Trace:
    cycle: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    duty_code: list = field(default_factory=list)
    error_ps: list = field(default_factory=list)
    duty_pct: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    state: list = field(default_factory=list)

    def array(self, name):
        return np.asarray(getattr(self, name))


class LoopModel:
    """Controller and analog blocks stepped one clk_ctl cycle at a time."""

    def __init__(self, parameters=LoopParameters(), frequency_hz=450e6, duty_in=0.5, averager_start=0.0):
        self.parameters = parameters
        self.analog = Analog(parameters, frequency_hz, duty_in, averager_start)
        self.controller = Controller(parameters.controller)
        self.cycle = 0
        self.live = self._registers()
        self.registered = self._registers()
        self.decisions = None
        self.trace = Trace()

    @property
    def cycle_us(self):
        return self.analog.cycle_s * 1e6

    def _registers(self):
        c = self.controller
        return c.coarse, c.fine, c.duty_code

    def run(self, cycles):
        for _ in range(cycles):
            self.tick()
        return self.trace

    def tick(self):
        coarse, fine, duty_code = self.live
        sampled = self.analog.sample(coarse, fine, duty_code, self.controller.chop)
        self.live = self.registered
        if self.decisions is not None:
            self.controller.step(self.decisions)
        self.registered = self._registers()
        self.decisions = sampled
        self.cycle += 1

        t = self.trace
        t.cycle.append(self.cycle)
        t.coarse.append(coarse)
        t.fine.append(fine)
        t.duty_code.append(duty_code)
        t.error_ps.append(self.analog.error_ps(coarse, fine))
        t.duty_pct.append(100 * self.analog.duty(duty_code))
        t.locked.append(self.controller.locked)
        t.state.append(self.controller.state)

    def preset(self, coarse, fine, coarse_step, duty_code):
        self.controller.preset(coarse, fine, coarse_step, duty_code)
        self.live = self.registered = self._registers()
        self.decisions = None

    def standby(self, delta_temp_k):
        self.analog.standby(delta_temp_k)
        self.controller.lose()
        self.live = self.registered = self._registers()
        self.decisions = None

    def run_until_locked(self, limit, hold=None, duty=True):
        """Cycles run from now until locked (and the duty search done) first holds for `hold` cycles."""
        hold = self.parameters.controller.window * 2 if hold is None else hold
        start, since = self.cycle, None
        while self.cycle - start < limit:
            self.tick()
            ready = self.controller.locked and (self.controller.duty_done or not duty)
            if not ready:
                since = None
            elif since is None:
                since = self.cycle
            elif self.cycle - since >= hold:
                return since - start
        raise ModelError(f"no lock within {limit} cycles; state {self.controller.state}")


# FIGURES

def cold_lock(parameters=LoopParameters(), frequency_hz=450e6, duty_in=0.5, limit=3000):
    """Cold lock from reset with the duty search included: (time in us, model after lock)."""
    model = LoopModel(parameters, frequency_hz, duty_in)
    cycles = model.run_until_locked(limit)
    return cycles * model.cycle_us, model


def relock(parameters=LoopParameters(), frequency_hz=450e6, delta_temp_k=40.0, duty_in=0.5, limit=3000):
    """Relock time in us after standby with a temperature step, from a cold lock."""
    _, model = cold_lock(parameters, frequency_hz, duty_in, limit)
    model.run(parameters.controller.window * 2)
    model.standby(delta_temp_k)
    cycles = model.run_until_locked(limit, duty=False)
    return cycles * model.cycle_us, model


def step_response(parameters=LoopParameters(), frequency_hz=450e6, steps=10, cycles=150, duty_in=0.5):
    """Phase error in ps against controller cycles after a preset fine-code step from the lock codes."""
    model = LoopModel(parameters, frequency_hz, duty_in, averager_start=duty_in)
    line = parameters.line
    coarse, fine = line.codes_for(1e12 / frequency_hz)
    model.preset(coarse, int(np.clip(fine + steps, 0, FINE_TOP)), round(line.coarse_in_fine), 0)
    trace = model.run(cycles)
    return trace.array("cycle"), trace.array("error_ps")


def settling_cycles(error_ps, band_ps):
    """First cycle after which the error stays within band_ps."""
    outside = np.flatnonzero(np.abs(error_ps) > band_ps)
    if outside.size and outside[-1] == len(error_ps) - 1:
        raise ModelError(f"error has not settled within {band_ps:g} ps by the end of the run")
    return int(outside[-1] + 1) if outside.size else 0


def figures(parameters=LoopParameters(), frequency_hz=450e6, duty_in=0.5, drift_k=40.0):
    cold_us, model = cold_lock(parameters, frequency_hz, duty_in)
    relock_us = max(relock(parameters, frequency_hz, sign * drift_k, duty_in)[0] for sign in (+1, -1))
    _, error = step_response(parameters, frequency_hz)
    band = 2 * parameters.line.fine_step_ps
    return {
        "cold_lock_us": cold_us,
        "relock_us": relock_us,
        "duty_fault": int(model.controller.duty_fault),
        "step_settle_cycles": settling_cycles(error, band),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model figures")
    parser.add_argument("--fin-mhz", type=float, default=450.0)
    parser.add_argument("--duty-in-pct", type=float, default=50.0)
    parser.add_argument("--code-table", type=Path)
    arguments = parser.parse_args(argv)

    parameters = LoopParameters()
    if arguments.code_table:
        parameters = LoopParameters(line=Line.fit(*read_code_table(arguments.code_table)))
    for name, value in figures(parameters, arguments.fin_mhz * 1e6, arguments.duty_in_pct / 100).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
