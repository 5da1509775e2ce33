#!/usr/bin/env python3
import argparse
import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import cosim  # noqa: E402
from touqgen.spice import ROOT, SimulationError, run_deck  # noqa: E402

MODELS = ROOT / "build" / "models"
START_NS = 20.0  # reset release
LINE_TABLE = ROOT / "build" / "signoff" / "touqgen.sim.line" / "spec" / "line" / "typ" / "code_table.csv"

# Stage delay in seconds, used until a line bench code table is given.
DEFAULT_STAGE = dict(delay0=250e-12, coarse_step=12e-12, fine_step=0.25e-12, coarse_square=0.0, coarse_fine=0.0)


# STAGE FIT
def fit_stage(table: Path) -> dict[str, float]:
    """Stage delay against codes, a quarter of the line bench's tap0 to tap4 delay."""
    rows = list(csv.DictReader(table.open()))
    if len(rows) < 5:
        raise SimulationError(f"{table} holds {len(rows)} rows, too few to fit the stage")
    coarse = np.array([float(row["coarse"]) for row in rows])
    fine = np.array([float(row["fine"]) for row in rows])
    stage = np.array([float(row["delay_ps"]) for row in rows]) * 1e-12 / 4
    basis = np.column_stack([np.ones_like(coarse), coarse, fine, coarse ** 2, coarse * fine])
    solution, *_ = np.linalg.lstsq(basis, stage, rcond=None)
    worst = np.max(np.abs(basis @ solution - stage))
    print(f"stage fit from {table}: worst error {worst * 1e12:.2f} ps on a stage")
    return dict(zip(["delay0", "coarse_step", "fine_step", "coarse_square", "coarse_fine"], solution))


def stage_delay(stage: dict[str, float], coarse: float, fine: float) -> float:
    return (stage["delay0"] + stage["coarse_step"] * coarse + stage["fine_step"] * fine
            + stage["coarse_square"] * coarse ** 2 + stage["coarse_fine"] * coarse * fine)


def lock_codes(stage: dict[str, float], period: float) -> tuple[int, int]:
    """Coarse and fine codes whose line delay is nearest one period, fine kept near mid-range."""
    best = None
    for coarse in range(32):
        fines = np.arange(256)
        error = np.abs(4 * np.array([stage_delay(stage, coarse, f) for f in fines]) - period)
        fine = int(np.argmin(error))
        if error[fine] > 4 * stage["fine_step"]:
            continue
        score = abs(fine - 128)
        if best is None or score < best[0]:
            best = (score, coarse, fine)
    if best is None:
        raise SimulationError(f"no codes give a line delay of {period * 1e12:.0f} ps")
    return best[1], best[2]


# DECK
def deck(stage: dict[str, float], fin_mhz: float, duty_pct: float, pins: dict[str, str],
         stop: float, max_step: float, vdd: float = 1.2, stop_when_held: bool = False) -> str:
    period = 1e-6 / fin_mhz
    edge = 50e-12
    high = period * duty_pct / 100 - edge
    stage_params = " ".join(f"{name}={value:.6g}" for name, value in stage.items())
    coarse = " ".join(f"c{k}" for k in range(5))
    fine = " ".join(f"f{k}" for k in range(8))
    pull_up = " ".join(f"pu{k}" for k in range(7))
    pull_down = " ".join(f"pd{k}" for k in range(7))

    inputs = dict(pins, clk_ctl="d_ctl", rst_n="d_rstn", up="up", active="active", duty_hi="duty_hi",
                  lost=cosim.LOW)
    inputs.update({f"rise_{k}": f"rise_{k}" for k in range(3)})
    inputs.update({f"fall_{k}": f"fall_{k}" for k in range(3)})
    outputs = {pin: pin for pin in cosim.OUTPUTS}
    code_bits = ([f"coarse_{k}" for k in range(5)] + [f"fine_{k}" for k in range(8)]
                 + [f"dcc_pu_{k}" for k in range(7)] + [f"dcc_pd_{k}" for k in range(7)])
    code_nodes = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(8)] \
        + [f"pu{k}" for k in range(7)] + [f"pd{k}" for k in range(7)]
    recorded = ["d_ctl", "d_rstn", "d_t0", "d_t4", "up", "duty_hi", "active"] + cosim.OUTPUTS
    held = f"aheld [held] [held_level] code_dac\n" if stop_when_held else ""
    stop_line = f"stop when v(held_level) > {vdd / 2}\n" if stop_when_held else ""
    saved = "v(average) v(held_level) v(tap0) v(tap4)" if stop_when_held else "v(average)"
    taps = "set wr_singlescale\nset wr_vecnames\nwrdata taps.txt v(tap0) v(tap4)\n" if stop_when_held else ""

    return f"""touqgen behavioural loop, {fin_mhz:g} MHz, input duty {duty_pct:g} %

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vclk source 0 pulse(0 {vdd} 0 {edge} {edge} {high:.6g} {period:.6g})
rsource source clk_in 50
cin clk_in 0 30f
vreset reset_n 0 pwl(0 0 {START_NS:g}n 0 {START_NS + 0.05:g}n {vdd})

* RECEIVER AND LINE
.model receiver touqgen_ramp_receiver
.model stage touqgen_ramp_stage {stage_params}
nreceiver clk_in rx_out {pull_up} {pull_down} vdd 0 receiver
nstage0 rx_out tap0 {coarse} {fine} vdd 0 stage
nstage1 tap0 tap1 {coarse} {fine} vdd 0 stage
nstage2 tap1 tap2 {coarse} {fine} vdd 0 stage
nstage3 tap2 tap3 {coarse} {fine} vdd 0 stage
nstage4 tap3 tap4 {coarse} {fine} vdd 0 stage

* DIGITAL VIEWS
.model bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model late_inverter d_inverter(rise_delay=50p fall_delay=50p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
.model xor2 d_xor(rise_delay=5p fall_delay=5p)
.model code_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)
abridge [tap0 tap1 tap2 tap3 tap4 reset_n] [d_t0 d_t1 d_t2 d_t3 d_t4 d_rstn] bridge
ainvert0 d_t0 d_t0n inverter
ainvertr d_rstn d_rst inverter

* PHASE DETECTOR
* tap4 sampled at the rising edge of tap0, retimed on tap2
adetect d_t4 d_t0 null null up_early null flop
aretime up_early d_t2 null null up null flop

* TAP SAMPLER
arise0 d_t1 d_t0 null null rise_early0 null flop
arise1 d_t2 d_t0 null null rise_early1 null flop
arise2 d_t3 d_t0 null null rise_early2 null flop
afall0 d_t1 d_t0n null null fall_early0 null flop
afall1 d_t2 d_t0n null null fall_early1 null flop
afall2 d_t3 d_t0n null null fall_early2 null flop
arrise0 rise_early0 d_ctl null null rise_0 null flop
arrise1 rise_early1 d_ctl null null rise_1 null flop
arrise2 rise_early2 d_ctl null null rise_2 null flop
arfall0 fall_early0 d_ctl null null fall_0 null flop
arfall1 fall_early1 d_ctl null null fall_1 null flop
arfall2 fall_early2 d_ctl null null fall_2 null flop
* The activity flop is cleared by a 50 ps pulse just after the clk_ctl edge that samples it.
aseen {cosim.HIGH} d_t4 null seen_clear seen null flop
alate d_ctl d_ctl_late late_inverter
aclear [d_ctl d_ctl_late] seen_clear and2
aactive seen d_ctl null null active null flop

* DIVIDER
adiv1 q1n d_t0 null d_rst q1 q1n flop
anext [q1 d_ctl] next2 xor2
adiv2 next2 d_t0 null d_rst d_ctl null flop

* DUTY DETECTOR
raverage tap0 average 20k
caverage average 0 10p
.ic v(average)={vdd / 2}
aduty [average] [duty_early] bridge
aduty_retime duty_early d_ctl null null duty_hi null flop

* CONTROLLER
{cosim.controller_lines(inputs, outputs, delay="100p")}
acodes [{" ".join(code_bits)}] [{" ".join(code_nodes)}] code_dac
{held}
.option method=trap
.save {saved}
.tran 1n {stop:.6g} 0 {max_step:.6g}
.control
* ngspice lowers trtol to 1 once XSPICE devices are present; the 1 ps maximum step rules here.
set xtrtol=7
{stop_line}run
{taps}eprvcd {" ".join(recorded)} > loop.vcd
.endc
.end
"""


# FIGURES
def transient(vcd: Path, period: float) -> dict[str, np.ndarray]:
    wires = cosim.read_vcd(vcd)
    tap0 = cosim.edges(wires["d_t0"])
    tap4 = cosim.edges(wires["d_t4"])
    if tap0.size < 10 or tap4.size < 10:
        raise SimulationError(f"{vcd}: the line did not run ({tap0.size} tap0 and {tap4.size} tap4 edges)")

    # Phase error of each tap4 rising edge against the nearest tap0 rising edge
    nearest = np.clip(np.searchsorted(tap0, tap4), 1, tap0.size - 1)
    before, after = tap0[nearest - 1], tap0[nearest]
    reference = np.where(tap4 - before < after - tap4, before, after)
    ctl = cosim.edges(wires["d_ctl"])
    return dict(
        time=ctl,
        coarse=cosim.code_at(wires, "coarse", 5, ctl),
        fine=cosim.code_at(wires, "fine", 8, ctl),
        dcc=cosim.code_at(wires, "dcc_pu", 7, ctl) - cosim.code_at(wires, "dcc_pd", 7, ctl),
        locked=cosim.level_at(wires["locked"], ctl),
        done=cosim.level_at(wires["preset_done"], ctl),
        edge_time=tap4,
        error=tap4 - reference,
    )


def plot(data: dict[str, np.ndarray], title: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    micro = 1e6
    axes[0].step(data["time"] * micro, data["coarse"], where="post")
    axes[0].set_ylabel("coarse")
    axes[1].step(data["time"] * micro, data["fine"], where="post")
    axes[1].set_ylabel("fine")
    axes[2].plot(data["edge_time"] * micro, data["error"] * 1e12, ".", markersize=1)
    axes[2].set_ylabel("tap4 - tap0 (ps)")
    settled = np.abs(data["error"][data["edge_time"] > data["edge_time"][-1] / 2]) * 1e12
    axes[2].set_ylim(-max(20, 3 * settled.max()), max(20, 3 * settled.max()))
    axes[3].step(data["time"] * micro, data["locked"], where="post", label="locked")
    axes[3].step(data["time"] * micro, data["dcc"] / 128, where="post", label="duty code / 128")
    axes[3].legend(loc="lower right")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def figures(data: dict[str, np.ndarray], period: float) -> dict[str, float]:
    cycle = 4 * period
    locked = data["locked"] == 1
    started = np.flatnonzero(data["done"] == 1)
    start = data["time"][started[0]] if started.size else data["time"][0]
    result = dict(locked=float(locked[-1]))
    if locked.any():
        first = data["time"][np.argmax(locked)]
        result["lock_cycles"] = round((first - start) / cycle)
        held = data["edge_time"] > first
        if held.sum() > 8:
            error = data["error"][held]
            result["phase_error_ps"] = float(np.mean(error[-64:]) * 1e12)
            result["dither_pp_ps"] = float(np.ptp(error) * 1e12)
    return result


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin-mhz", type=float, default=600)
    parser.add_argument("--duty", type=float, default=50)
    parser.add_argument("--code-table", type=Path, default=LINE_TABLE)
    parser.add_argument("--cases", default="preset,cold")
    parser.add_argument("--offset", type=int, default=12, help="preset fine code less the lock code")
    parser.add_argument("--max-step", type=float, default=1e-12)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "behavioural")
    args = parser.parse_args()

    if args.code_table.is_file():
        stage = fit_stage(args.code_table)
        origin = "stages fitted to the line bench"
    else:
        stage = dict(DEFAULT_STAGE)
        origin = "stages at default delays"
        print(f"no code table at {args.code_table}, stages at default delays")
    period = 1e-6 / args.fin_mhz
    coarse, fine = lock_codes(stage, period)
    print(f"lock codes from the stage fit: coarse {coarse}, fine {fine}")

    failed = False
    for case in args.cases.split(","):
        if case == "preset":
            pins = cosim.preset_pins(coarse, fine + args.offset)
            stop = 0.1e-6 + 200 * 4 * period
        elif case == "cold":
            pins = cosim.preset_pins(0, 128, cold=True)
            stop = 0.1e-6 + 500 * 4 * period
        else:
            raise SystemExit(f"unknown case {case}")
        folder = args.out / f"{case}_{args.fin_mhz:g}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            run_deck(deck(stage, args.fin_mhz, args.duty, pins, stop, args.max_step), folder, "loop",
                     extra_init="".join(f"osdi {MODELS / name}\n" for name in ("ramp_stage.osdi", "ramp_receiver.osdi")))
        except SimulationError as error:
            print(f"{case}: {error}")
            failed = True
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

        data = transient(folder / "loop.vcd", period)
        title = f"behavioural loop, typical, {args.fin_mhz:g} MHz, {case} start ({origin})"
        plot(data, title, args.out / f"behavioural_loop_{case}_{args.fin_mhz:g}.png")
        print(f"{case}: cpu_s = {cpu:.1f}")
        for name, value in figures(data, period).items():
            print(f"{case}.{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
