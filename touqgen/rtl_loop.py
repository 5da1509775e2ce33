import re
import shutil
import subprocess
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np

from touqgen import cosim
from touqgen.model import COARSE_TOP, DUTY_TOP, FINE_TOP, Line, LoopParameters, ModelError, Receiver
from touqgen.spice import ROOT

BENCH = ROOT / "benches" / "rtl_loop"
SOURCES = (BENCH / "rtl_loop_tb.sv", BENCH / "cycle_model.sv")
SCENARIOS = ("cold", "relock", "step")
TRACE_COLUMNS = ("time_s", "coarse", "fine", "duty_code", "chop", "error_ps", "duty_pct", "locked", "state")
DECISION_COLUMNS = ("time_s", "up", "rise", "fall", "active", "duty_hi")

LIMIT_CYCLES = 3000
HOLD_CYCLES = 128  # two lock windows
RESTART_PERIODS = 4.0  # divider release synchronizer and first count, from the input's first edge
STANDBY_NS = 1000.0
WINDOW = 64  # lock window register at reset
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


# PARAMETER FILE

def analog_settings(parameters: LoopParameters, fin_hz: float, duty_in: float) -> dict:
    """Settings of the cycle model for one input frequency and duty."""
    if not 0.0 < duty_in < 1.0:
        raise ModelError(f"input duty {duty_in} is not a share between 0 and 1")
    if parameters.averager.sections != 3:
        raise ModelError(f"the cycle model has three averager sections, not {parameters.averager.sections}")
    phi, gamma = parameters.averager.transition(4.0 / fin_hz)
    line, receiver, comparator, detector = (parameters.line, parameters.receiver, parameters.comparator,
                                            parameters.detector)
    settings = {
        "period_ps": 1e12 / fin_hz,
        "duty_in": duty_in,
        "line_offset_ps": line.offset_ps,
        "coarse_step_ps": line.coarse_step_ps,
        "fine_step_ps": line.fine_step_ps,
        "rx_shift_up_ps": receiver.shift_up_ps,
        "rx_shift_down_ps": receiver.shift_down_ps,
        "rx_skew_ps": receiver.skew_ps,
        "vdd": parameters.vdd,
        "cmp_offset_v": comparator.offset_v,
        "cmp_residual_v": comparator.residual_v,
        "cmp_hysteresis_v": comparator.hysteresis_v,
        "pd_offset_ps": detector.offset_ps,
        "pd_noise_ps": detector.noise_ps,
        "swallow_ratio": parameters.swallow_ratio,
        "seed": parameters.seed,
    }
    for i in range(3):
        settings[f"gamma_{i}"] = gamma[i]
        for j in range(3):
            settings[f"phi_{i}{j}"] = phi[i, j]
    return settings


def write_parameters(path: Path, scenario: str, settings: dict) -> None:
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario}")
    lines = [f"scenario {scenario}"]
    for name, value in settings.items():
        value = float(value)
        if not np.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(text: str) -> dict:
    return {match[1]: float(match[2]) for match in map(FIGURE.match, text.splitlines()) if match}


def read_table(path: Path, columns: tuple) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no table {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != columns:
        raise ModelError(f"table {path} has no header {','.join(columns)}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise ModelError(f"garbled table {path}: {error}") from None
    if rows.size == 0:
        raise ModelError(f"table {path} holds no cycles")
    if rows.shape[1] != len(columns):
        raise ModelError(f"table {path} rows have {rows.shape[1]} columns")
    return {name: rows[:, k] for k, name in enumerate(columns)}


def read_trace(path: Path) -> dict:
    """Codes, error and duty live during each controller cycle, from the cycle's start."""
    return read_table(path, TRACE_COLUMNS)


def read_decisions(path: Path) -> dict:
    """Decisions at each clk_ctl edge, as the controller's input flops take them (rise and fall as 3-bit words, r1 in bit 0)."""
    return read_table(path, DECISION_COLUMNS)


# SIMULATION

class RtlLoop:
    """The controller in rtl/ built once in Icarus with the cycle model, run once a scenario."""

    def __init__(self, folder: Path, rtl: Path = ROOT / "rtl"):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} not found")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        sources = sorted(Path(rtl).glob("*.sv"))
        if not sources:
            raise ModelError(f"no RTL in {rtl}")
        self.image = self.folder / "rtl_loop.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(self.image)] + [str(path) for path in SOURCES + tuple(sources)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise ModelError(f"iverilog failed:\n{build.stderr[-2000:]}")

    def run(self, name: str, scenario: str, settings: dict, decisions: bool = False) -> tuple[dict, dict]:
        """Figures printed by the run and its trace, one row a controller cycle.

        With `decisions`, the decisions at each edge are also written to NAME.decisions.csv.
        """
        parameters = self.folder / f"{name}.par"
        trace = self.folder / f"{name}.csv"
        record = self.folder / f"{name}.decisions.csv"
        for path in (trace, record):
            path.unlink(missing_ok=True)
        write_parameters(parameters, scenario, settings)
        command = ["vvp", "-n", str(self.image), f"+parameters={parameters}", f"+trace={trace}"]
        if decisions:
            command.append(f"+decisions={record}")
        run = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        output = run.stdout + run.stderr
        (self.folder / f"{name}.log").write_text(output)
        if run.returncode != 0 or "FATAL" in output:
            tail = "\n".join(output.splitlines()[-6:])
            raise ModelError(f"RTL loop run {name} failed:\n{tail}")
        figures = read_figures(run.stdout)
        if figures.get("finished") != 1:
            raise ModelError(f"RTL loop run {name} did not finish")
        return figures, read_trace(trace)


def scenario_settings(limit_cycles: int = LIMIT_CYCLES, hold_cycles: int = HOLD_CYCLES) -> dict:
    return {"limit_cycles": limit_cycles, "hold_cycles": hold_cycles, "restart_periods": RESTART_PERIODS}


def preset_settings(coarse: int, fine: int, step_n: int, duty_code: int, window: int = WINDOW) -> dict:
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP and 1 <= step_n <= 255
            and -DUTY_TOP <= duty_code <= DUTY_TOP and 8 <= window <= 1023):
        raise ModelError(f"preset out of range: coarse {coarse}, fine {fine}, N {step_n}, duty {duty_code}, "
                         f"window {window}")
    return {"preset_coarse": coarse, "preset_fine": fine, "preset_step": step_n, "preset_duty": duty_code,
            "lock_window": window}


# SCENARIOS

def cold_lock(loop: RtlLoop, parameters: LoopParameters, fin_hz: float, duty_in: float, name: str = "cold") -> dict:
    """Cold lock from reset: lock_ns, lock_cycles and the codes at lock (lock_coarse, lock_step, ...)."""
    settings = analog_settings(parameters, fin_hz, duty_in) | scenario_settings()
    figures, _ = loop.run(name, "cold", settings)
    return figures


def relock(loop: RtlLoop, parameters: LoopParameters, fin_hz: float, duty_in: float, preset: tuple,
           before: Line, after: Line, name: str = "relock", receiver_after: Receiver | None = None,
           stop_high: bool = False) -> dict:
    """Lock from a preset with the line `before`, standby, and relock with the line `after`.

    The preset is (coarse, fine, N, duty code). The receiver changes to `receiver_after` during
    standby (unchanged when None), and the input stops high or low. The figures include relock_ns,
    relock_cycles, relock_rise_duty_pct, the kept codes (kept_coarse, kept_fine) and the states
    visited during the relock.
    """
    receiver = parameters.receiver if receiver_after is None else receiver_after
    settings = (analog_settings(replace(parameters, line=before), fin_hz, duty_in) | scenario_settings()
                | preset_settings(*preset)
                | {"standby_ns": STANDBY_NS, "offset_after_ps": after.offset_ps,
                   "coarse_step_after_ps": after.coarse_step_ps, "fine_step_after_ps": after.fine_step_ps,
                   "rx_shift_up_after_ps": receiver.shift_up_ps, "rx_shift_down_after_ps": receiver.shift_down_ps,
                   "rx_skew_after_ps": receiver.skew_ps, "stop_high": int(stop_high)})
    figures, _ = loop.run(name, "relock", settings)
    return figures


def phase_step(parameters: LoopParameters, fin_hz: float, coarse: int, fine: int, step_n: int, duty_code: int,
               cycles: int, folder: Path | None = None, duty_in: float = 0.5,
               window: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Phase error of tap 4 against the next tap 0 edge, in s, each controller cycle after a preset.

    The host writes the presets, the lock window (the co-simulation wrapper's LOCK_WINDOW unless
    given) and track_from_preset on the wrapper's cycles. The controller loads the preset at
    time 0. Row k holds the start of controller cycle k and the error with the codes live
    during it, tap 4 late positive.
    """
    if cycles < 1:
        raise ModelError("phase step needs at least one cycle")
    if window is None:
        window = cosim.wrapper_parameter("LOCK_WINDOW")
    settings = (analog_settings(parameters, fin_hz, duty_in) | scenario_settings()
                | preset_settings(coarse, fine, step_n, duty_code, window) | {"step_cycles": cycles})
    with tempfile.TemporaryDirectory(prefix="touqgen_rtl_loop_") as scratch:
        loop = RtlLoop(folder or scratch)
        figures, trace = loop.run("phase_step", "step", settings)
    if "origin_s" not in figures:
        raise ModelError("phase step run gave no origin")

    # Rows are matched to cycles by their start time, to a small share of a cycle.
    cycle_s = 4.0 / fin_hz
    index = np.round((trace["time_s"] - figures["origin_s"]) / cycle_s)
    chosen = (index >= 0) & (index < cycles)
    if np.count_nonzero(chosen) != cycles or np.any(np.diff(index[chosen]) != 1):
        raise ModelError(f"phase step trace holds {np.count_nonzero(chosen)} of {cycles} cycles")
    return index[chosen] * cycle_s, trace["error_ps"][chosen] * 1e-12
