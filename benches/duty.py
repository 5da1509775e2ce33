#!/usr/bin/env python3
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from touqgen import duty, measure, model_bench  # noqa: E402
from touqgen.line import LineError, Point, find_codes, stdcell_library, sweep  # noqa: E402
from touqgen.model import ModelError  # noqa: E402
from touqgen.spice import ROOT, SimulationError, corner_from_env, read_wrdata, run_deck  # noqa: E402

CELLS = ["rx_dcc", "delay_stage", "out_buffer", "sense_buffer", "bbpd", "tap_sampler", "averager", "comparator",
         "bias", "div4", "loss_detector"]
PARENTS = ["delay_line", "duty_detector", "touqgen"]
DECISIONS = ["up", "rise_0", "rise_1", "rise_2", "fall_0", "fall_1", "fall_2", "active", "duty_hi", "lost"]
CODES = ([f"coarse_{k}" for k in range(5)] + [f"fine_{k}" for k in range(8)]
         + [f"dcc_pu_{k}" for k in range(7)] + [f"dcc_pd_{k}" for k in range(7)])
WAVES = ["clk_0", "clk_90", "clk_180", "clk_270", "xtop.sense0", "xtop.tap0", "xtop.tap4", "clk_ctl",
         "chop", "duty_hi"]

STEPS_PER_CYCLE = 50
EDGE_PS = 50
SOURCE_OHMS = 50
RESET_NS = 1.0

ANCHOR_CYCLES = 14          # input cycles of an anchor run
ANCHOR_MEASURED = 4         # its last input cycles that give its sense level, one controller cycle
TABLE_STEP = 8              # duty codes between the receiver table's points
CHECK_CYCLES = 29           # input cycles of a run at a checked code, seven controller cycles
CHECK_DECISIONS = 2         # last decisions of each chop state, which must agree
MEASURED_CYCLES = 8         # last input cycles that give the levels and phase duties, two controller cycles
FINE_SPAN = 32              # fine codes between the line bench points of the lock refinement
LINE_TOLERANCE_PS = 20      # line error at the line bench's code that the checks accept


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    name: str
    duty_code: int
    coarse: int
    fine: int
    preset: tuple           # averager nodes from the input end
    cycles: int


# HIERARCHY FOR .IC
def subckt_lines(name):
    """Node lists of the device and instance lines of a subcircuit in circuits/, and its ports."""
    text = (ROOT / "circuits" / f"{name}.spice").read_text().replace("\n+", " ")
    ports, lines, inside = None, [], False
    for line in text.splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(words)
    if ports is None:
        raise SimulationError(f"no subckt {name} in circuits/{name}.spice")
    return ports, lines


def instances_of(parent, child):
    return [(words[0], words[1:-1]) for words in subckt_lines(parent)[1]
            if words[0].lower().startswith("x") and words[-1] == child]


def ladder_nodes():
    """Averager nodes from the input end to the output, by following its resistors."""
    ports, lines = subckt_lines("averager")
    resistors = [words[1:3] for words in lines if words[-1] == "rsil"]
    chain, node = [], ports[0]
    while True:
        following = [b if a == node else a for a, b in resistors
                     if node in (a, b) and (b if a == node else a) not in chain + [ports[0]]]
        if not following:
            break
        node = following[0]
        chain.append(node)
    if not chain or chain[-1] != ports[1]:
        raise SimulationError(f"the averager's resistors do not lead from {ports[0]} to {ports[1]}")
    return chain


def detector_paths():
    """Hierarchical names of the detector's averager nodes (input end first) and of vmid."""
    detectors = instances_of("touqgen", "duty_detector")
    averagers = instances_of("duty_detector", "averager")
    biases = instances_of("duty_detector", "bias")
    if len(detectors) != 1 or len(averagers) != 1 or len(biases) != 1:
        raise SimulationError("the top level must hold one duty detector with one averager and one bias")
    detector, (averager, nodes), (_, bias_nodes) = detectors[0][0], averagers[0], biases[0]
    ports = subckt_lines("averager")[0]
    names = []
    for node in ladder_nodes():
        names.append(f"xtop.{detector}.{nodes[ports.index(node)]}" if node in ports
                     else f"xtop.{detector}.{averager}.{node}")
    return names, f"xtop.{detector}.{bias_nodes[1]}"


def initial_conditions(vdd, preset):
    """The detector's averager starts at the preset values; the dummy averagers and vmid at mid-supply."""
    lines = []
    chain = ladder_nodes()
    for name, nodes in instances_of("touqgen", "averager"):
        lines += [f".ic v(xtop.{name}.{node})={vdd / 2:.5g}" for node in chain[:-1]]
        lines.append(f".ic v(xtop.{nodes[1]})={vdd / 2:.5g}")
    ladder, vmid = detector_paths()
    if len(preset) != len(ladder):
        raise SimulationError(f"{len(preset)} preset values for {len(ladder)} averager nodes")
    lines += [f".ic v({node})={value:.6g}" for node, value in zip(ladder, preset)]
    lines.append(f".ic v({vmid})={vdd / 2:.5g}")
    return lines


# DECK
def parents_snapshot(folder):
    """The parent subcircuits as they are at the first deck of a run, so every deck of the run
    simulates the same top level even while circuits/ is edited."""
    path = Path(folder) / "parents.spice"
    if not path.is_file():
        path.write_text("".join((ROOT / "circuits" / f"{name}.spice").read_text() + "\n" for name in PARENTS))
    return path


def deck(corner, fin_mhz, duty_in_pct, segment):
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    edge = EDGE_PS * 1e-12
    high = duty_in_pct / 100 * period - edge
    stop = RESET_NS * 1e-9 + segment.cycles * period
    levels = {f"coarse_{k}": (segment.coarse >> k) & 1 for k in range(5)}
    levels.update({f"fine_{k}": (segment.fine >> k) & 1 for k in range(8)})
    levels.update(duty.duty_levels(segment.duty_code))
    levels.update(en=1, lost_clear=0)
    ports = ("clk_in rst_n clk_0 clk_90 clk_180 clk_270 clk_ctl " + " ".join(DECISIONS[:-1])
             + " lost lost_clear chop en " + " ".join(CODES) + " vdd 0")
    drivers = "\n".join(f"x{name} {name} {'high' if level else 'low'} vlogic 0 sg13g2_buf_1"
                        for name, level in levels.items())
    loads = "\n".join(f"xload_{name} load_{name} {name} vlogic 0 sg13g2_buf_1"
                      for name in DECISIONS if name != "duty_hi")
    includes = f".include {parents_snapshot(corner.folder)}"
    netlist = f".include {corner.netlist}" if corner.netlist else ""
    ladder, vmid = detector_paths()
    saved = WAVES + ladder + [vmid]

    return f"""touqgen duty at fixed codes, {corner.name}, {fin_mhz:g} MHz, input duty {duty_in_pct:g} %, {segment.name}
.include {corner.header}
{netlist}
{includes}
.include {stdcell_library()}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* INPUT CLOCK
vclock source 0 pulse(0 {{vdd}} 0 {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})
rsource source clk_in {SOURCE_OHMS}

* CONTROLLER OUTPUTS
* Codes and enables come from the controller's output buffers, tied high or low inside it.
* chop is a register that toggles on every clk_ctl edge, as it does in duty tracking.
xtie_high high vlogic 0 sg13g2_tiehi
xtie_low low vlogic 0 sg13g2_tielo
vreset reset_level 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
xreset rst_n reset_level vlogic 0 sg13g2_buf_1
{drivers}
xchop chop chop_b clk_ctl chop_b rst_n vlogic 0 sg13g2_dfrbp_1

* DESIGN AND LOADS
xtop {ports} touqgen
cload0 clk_0 0 40f
cload90 clk_90 0 40f
cload180 clk_180 0 40f
cload270 clk_270 0 40f
{loads}
xload_duty_hi sync_duty_hi sync_duty_hi_b clk_ctl duty_hi rst_n vlogic 0 sg13g2_dfrbp_1 ; the controller's first synchronizer flop
xload_clk_ctl load_clk_ctl clk_ctl vlogic 0 sg13g2_buf_4 ; clock tree root

* PRESET AVERAGERS
{chr(10).join(initial_conditions(vdd, segment.preset))}

.option method=trap
.save {" ".join(f"v({name})" for name in saved)}
.tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g} 0 {period / STEPS_PER_CYCLE:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {segment.name}.txt {" ".join(f"v({name})" for name in saved)}
.endc
.end
"""


# RECEIVER TABLE
def receiver_table(corner, fin_mhz, codes):
    """High time of the receiver's output in a period at each duty code, on the model bench's receiver deck."""
    folder = corner.folder / "receiver"
    run_deck(model_bench.receiver_deck(corner, fin_mhz * 1e6, codes), folder, "receiver")
    skip = 2e-6 / fin_mhz
    period_ps = 1e6 / fin_mhz
    reference, high = [], []
    for index in range(len(codes)):
        table = read_wrdata(folder / f"rx_{index:02d}.dat", ("time", "v(clk_in)", "v(out)"))
        reference.append(model_bench.high_time_ps(table["time"], table["v(clk_in)"], corner.vdd, skip) / period_ps)
        high.append(model_bench.high_time_ps(table["time"], table["v(out)"], corner.vdd, skip) / period_ps)
    return dict(path=duty.SensePath.fit(codes, high), reference=float(np.mean(reference)))


# RUNS
def run_segment(corner, fin_mhz, duty_in_pct, segment):
    run_deck(deck(corner, fin_mhz, duty_in_pct, segment), corner.folder, segment.name)
    ladder, vmid = detector_paths()
    needed = ["time"] + [f"v({name})" for name in WAVES + ladder + [vmid]]
    return read_wrdata(corner.folder / f"{segment.name}.txt", required=needed)


def edges(table, name, vdd):
    return measure.clock_edges(table["time"], table[f"v({name})"], vdd / 2, 0.2 * vdd)


def settled_figures(table, vdd, period, cycles=None):
    """Sense level, vmid, line error and phase duties over the last whole cycles of a run."""
    cycles = cycles or MEASURED_CYCLES
    time = table["time"]
    rising, _ = edges(table, "xtop.sense0", vdd)
    start, stop = rising[-cycles - 1] - period / 10, rising[-1] + period / 10
    _, vmid = detector_paths()
    sense = duty.mean_level(time, table["v(xtop.sense0)"], rising, start, stop)
    middle = duty.mean_level(time, table[f"v({vmid})"], rising, start, stop)

    tap0, _ = edges(table, "xtop.tap0", vdd)
    tap4, _ = edges(table, "xtop.tap4", vdd)
    _, errors = measure.phase_errors(tap0, tap4[(tap4 >= start) & (tap4 <= stop)])
    phases = duty.phase_duties({name: edges(table, name, vdd) for name in duty.PHASES}, start, stop)
    return dict(sense_share=sense / vdd, vmid_share=middle / vdd, line_error_ps=float(np.mean(errors)) * 1e12,
                phases=phases, window=(start, stop))


def lock_code(corner, coarse, fine, error_ps):
    """Line code that removes the top level's line error, with the steps of the line bench."""
    other = fine + FINE_SPAN if fine + FINE_SPAN <= 255 else fine - FINE_SPAN
    neighbour = coarse + 1 if coarse < 31 else coarse - 1
    delays = sweep([Point(coarse, fine), Point(coarse, other), Point(neighbour, fine)], corner, "duty_line")
    fine_step = (delays[Point(coarse, other)] - delays[Point(coarse, fine)]) / (other - fine) * 1e12
    coarse_step = (delays[Point(neighbour, fine)] - delays[Point(coarse, fine)]) / (neighbour - coarse) * 1e12
    if not (fine_step > 0 and coarse_step > 0):
        raise BenchError(f"line bench steps not positive near ({coarse}, {fine})")
    wanted = fine - error_ps / fine_step
    while wanted > 255 - 16 and coarse < 31:
        coarse, wanted = coarse + 1, wanted - coarse_step / fine_step
    while wanted < 16 and coarse > 0:
        coarse, wanted = coarse - 1, wanted + coarse_step / fine_step
    if not 0 <= wanted <= 255:
        raise BenchError(f"the top level's lock code lies outside the line's range (fine {wanted:.0f} at coarse {coarse})")
    return coarse, int(round(wanted))


def settling(table, ladder_model, preset, offset, period, vdd):
    """Decisions of a run and how far its averager still is from settled when they are taken.

    The ideal ladder, driven by this run's own sense buffer output from the same start values,
    gives the residual against the settled ladder at the counted decisions.
    """
    decisions = duty.read_decisions(table["time"], table["v(clk_ctl)"], table["v(chop)"], table["v(duty_hi)"], vdd)
    counted = decisions.time[-2 * CHECK_DECISIONS:]
    source = table["v(xtop.sense0)"] + offset
    own = ladder_model.response(table["time"], source, preset)
    settled_time, settled = ladder_model.periodic(table["time"], source, counted[0] - 4 * period, 4 * period)
    index = np.searchsorted(settled_time, counted[0])
    residual = own[table["time"] >= counted[0] - 4 * period][index] - settled[index]
    leftover = [float(np.interp(t, table["time"], own[:, -1]) - np.interp(t, settled_time, settled[:, -1]))
                for t in counted]
    ladder, vmid = detector_paths()
    margin = [float(np.interp(t, table["time"], table[f"v({ladder[-1]})"] - table[f"v({vmid})"])) for t in counted]
    return dict(decisions=decisions, residual=residual, elapsed=settled_time[index], leftover=leftover, margin=margin)


def check_code(corner, fin_mhz, duty_in_pct, code, coarse, fine, target_v, ladder_model, offset, tag, earlier=None):
    """Runs at one duty code with the averager started at the model's settled value. When the
    ideal ladder shows that the averager was still far enough from settled to turn a counted
    decision, the run is repeated with start values that remove its slowest mode. An earlier
    run of the same length at the same codes can stand as the first run."""
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    preset = np.full(ladder_model.sections, target_v + offset)
    for attempt in range(2):
        name = tag if attempt == 0 else f"{tag}_again"
        if attempt == 0 and earlier is not None:
            table, preset = earlier["table"], np.asarray(earlier["preset"])
        else:
            table = run_segment(corner, fin_mhz, duty_in_pct, Segment(name, code, coarse, fine, tuple(preset), CHECK_CYCLES))
        found = settling(table, ladder_model, preset, offset, period, vdd)
        worst = max(abs(value) for value in found["leftover"])
        if worst < 0.5 * min(abs(value) for value in found["margin"]) or attempt == 1:
            break
        preset = preset + ladder_model.slow_correction(found["residual"], found["elapsed"])
        if np.any(preset < 0) or np.any(preset > vdd):
            raise BenchError(f"averager start values {preset} at code {code} lie outside the supply")

    result = settled_figures(table, vdd, period)
    decisions = found["decisions"]
    runs = attempt + 1 - (earlier is not None)
    result.update(chop0=decisions.settled(0, CHECK_DECISIONS), chop1=decisions.settled(1, CHECK_DECISIONS),
                  residual_mv=worst * 1e3, margin_mv=min(abs(value) for value in found["margin"]) * 1e3, runs=runs)
    print(f"code {code}: {runs} run(s) of its own, sense level {100 * result['sense_share']:.3f} % of vdd "
          f"(model {100 * target_v / vdd:.3f} %), decisions chop 0 {decisions.high[decisions.chop == 0].astype(int).tolist()}, "
          f"chop 1 {decisions.high[decisions.chop == 1].astype(int).tolist()}, averager less vmid at the counted "
          f"decisions {', '.join(f'{1e3 * value:+.2f}' for value in found['margin'])} mV, settling residual "
          f"{', '.join(f'{1e3 * value:+.2f}' for value in found['leftover'])} mV")
    return result


def anchor_run(corner, fin_mhz, duty_in_pct, code, coarse, fine, name, cycles, preset):
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    table = run_segment(corner, fin_mhz, duty_in_pct, Segment(name, code, coarse, fine, tuple(preset), cycles))
    settled = settled_figures(table, vdd, period, ANCHOR_MEASURED)
    ladder, _ = detector_paths()
    # The first cycles carry the start-up of the receiver and line, so the fit takes the second half.
    late = table["time"] > table["time"][-1] / 2
    rc, offset = duty.fit_first_section(table["time"][late], table["v(xtop.sense0)"][late],
                                        np.array([table[f"v({node})"][late] for node in ladder]))
    _, vmid = detector_paths()
    ctl, _ = edges(table, "clk_ctl", vdd)
    kick = duty.sampled_offset(table["time"], table[f"v({ladder[-1]})"] - table[f"v({vmid})"],
                               ctl[1:])
    print(f"anchor at code {code}, line ({coarse}, {fine}): sense level {100 * settled['sense_share']:.3f} % "
          f"of vdd, vmid {100 * settled['vmid_share']:.3f} %, sampled against mean difference {kick * 1e3:+.2f} mV, "
          f"line error {settled['line_error_ps']:+.1f} ps, averager section {rc * 1e9:.2f} ns, "
          f"offset {offset * 1e3:+.2f} mV")
    return dict(code=code, table=table, settled=settled, ladder=duty.Ladder(rc, len(ladder)), kick=kick,
                offset=offset, preset=tuple(preset), line=(coarse, fine))


def model_decisions(path, anchors, gain, vdd):
    """duty_hi of the model in each chop state: the receiver table through the anchors, against vmid."""
    nearest = anchors[-1]
    base = nearest["settled"]["sense_share"] - gain * path.share(nearest["code"])
    threshold = np.mean([found["settled"]["vmid_share"] * vdd - found["kick"] - found["offset"] for found in anchors])
    return duty.model_decisions(duty.SensePath.fit(path.codes, [base + gain * value for value in path.shares]),
                                vdd, threshold, 0.0)


# FIGURES
def decision_figure(value):
    """1 for duty_hi, 0 for low, 0.5 for mixed decisions."""
    return 0.5 if value is None else float(value)


def main():
    corner = corner_from_env(cells=CELLS)
    try:
        fin_mhz = float(os.environ["SIGNOFF_FIN_MHZ"])
        duty_in_pct = float(os.environ["SIGNOFF_DUTY_IN_PCT"])
    except (KeyError, ValueError):
        print("duty bench needs SIGNOFF_FIN_MHZ and SIGNOFF_DUTY_IN_PCT", file=sys.stderr)
        return 2
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    print(f"corner {corner.name}, {fin_mhz:g} MHz, input duty {duty_in_pct:g} %")
    print("runs: line codes from the line bench; receiver fit from the model bench's receiver deck; anchor and "
          "checked codes on the schematic top level (transistors); corrected code from the model")
    print("duty search: the duty loop's flip-code search schedule run on the fitted model with settled decisions; "
          "the RTL loop function runs tracking from a preset only, not the duty search")

    try:
        # MODEL
        coarse, fine = find_codes(period * 1e12, corner, name="duty_codes")[:2]
        side = 1 if duty_in_pct <= 50 else -1
        codes = [side * code for code in range(0, duty.DUTY_TOP, TABLE_STEP)] + [side * duty.DUTY_TOP]
        table = receiver_table(corner, fin_mhz, codes)
        model_duty = lambda code: duty_in_pct / 100 + table["path"].share(code) - table["reference"]  # noqa: E731
        first = duty.rtl_search(lambda code: model_duty(code) > 0.5, lambda code: model_duty(code) > 0.5)
        print(f"receiver table at {len(codes)} codes: output high time {100 * table['path'].share(0):.3f} % of a "
              f"period at code 0 against {100 * table['reference']:.3f} % at its input; model code before the anchor {first.code}")

        # ANCHORS
        # Two top-level runs set the model's offset and its gain against the receiver table.
        # The second, at the code that the first predicts, runs as long as a check, because the
        # sense level still creeps by about 0.07 % after the first one's cycles.
        found = anchor_run(corner, fin_mhz, duty_in_pct, first.code, coarse, fine, "anchor0", ANCHOR_CYCLES,
                           (vdd / 2,) * 3)
        anchors = [found]
        guess = duty.rtl_search(*model_decisions(table["path"], anchors, 1.0, vdd)).code
        guess = guess if guess != first.code else first.code - side * 4
        target = found["settled"]["sense_share"] * vdd + found["offset"] + (
            table["path"].share(guess) - table["path"].share(first.code)) * vdd
        anchors.append(anchor_run(corner, fin_mhz, duty_in_pct, guess, coarse, fine, "anchor1", CHECK_CYCLES,
                                  (target,) * 3))
        span = table["path"].share(anchors[1]["code"]) - table["path"].share(anchors[0]["code"])
        gain = (anchors[1]["settled"]["sense_share"] - anchors[0]["settled"]["sense_share"]) / span
        if not 0.2 < gain < 2.0:
            raise BenchError(f"top-level sense level moves {gain:.2f} times the receiver table's step between the anchors")
        decide = model_decisions(table["path"], anchors, gain, vdd)
        search = duty.rtl_search(*decide)
        if search.fault:
            raise BenchError(f"the model's duty search ends at a range end (flip codes {search.first}, {search.second})")
        code = search.code
        nearest = anchors[1]
        settled = nearest["settled"]

        def share(code):
            return settled["sense_share"] + gain * (table["path"].share(code) - table["path"].share(nearest["code"]))

        # The anchors run at the line bench's code. Their line error refines it only when it is far
        # off, because the top level's sense level moves with the line code (stage 0 shares it).
        lock = fine
        if abs(settled["line_error_ps"]) > LINE_TOLERANCE_PS:
            coarse, lock = lock_code(corner, coarse, fine, settled["line_error_ps"])
        print(f"model: gain {gain:.3f} on the receiver table, flip codes {search.first} and {search.second}, "
              f"corrected code {code}; line code ({coarse}, {lock})")
        ladder_model = nearest["ladder"]

        # CHECK
        offset = nearest["offset"]
        def earlier(wanted):
            same = anchors[1]["code"] == wanted and anchors[1]["line"] == (coarse, lock)
            return anchors[1] if same else None

        at = check_code(corner, fin_mhz, duty_in_pct, code, coarse, lock, share(code) * vdd, ladder_model, offset,
                        "code", earlier(code))
        step = gain * (table["path"].share(code) - table["path"].share(code - 1))
        below = check_code(corner, fin_mhz, duty_in_pct, code - 1, coarse, lock, (at["sense_share"] - step) * vdd,
                           ladder_model, offset, "below", earlier(code - 1))
    except (SimulationError, LineError, BenchError, ModelError, measure.MeasurementError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1

    bracketed = duty.brackets((below["chop0"], below["chop1"]), (at["chop0"], at["chop1"]))
    (low_name, low), (high_name, high) = duty.extremes(at["phases"])
    figures = {
        "phase_min_pct": low,
        "phase_max_pct": high,
        **{f"{name}_pct": value for name, value in at["phases"].items()},
        "bracket": float(bracketed),
        "model_code": code,
        "model_flip_chop0": search.first,
        "model_flip_chop1": search.second,
        "model_code_before_anchor": first.code,
        "model_gain": gain,
        "kickback_offset_mv": 1e3 * np.mean([found["kick"] for found in anchors]),
        "model_error_pct": 100 * (share(code) - at["sense_share"]),
        "decision_code_chop0": decision_figure(at["chop0"]),
        "decision_code_chop1": decision_figure(at["chop1"]),
        "decision_below_chop0": decision_figure(below["chop0"]),
        "decision_below_chop1": decision_figure(below["chop1"]),
        "decision_margin_mv": min(at["margin_mv"], below["margin_mv"]),
        "settling_residual_mv": max(at["residual_mv"], below["residual_mv"]),
        "sense_step_pct": 100 * (at["sense_share"] - below["sense_share"]),
        "check_runs": at["runs"] + below["runs"],
        "lock_coarse": coarse,
        "lock_fine": lock,
        "line_error_ps": at["line_error_ps"],
    }
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60
    print(f"lowest phase {low_name}, highest phase {high_name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not bracketed:
        print("the detector's decisions at the corrected code and one below do not bracket it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
