#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from touqgen import duty, measure, model_bench  # noqa: E402
from touqgen.line import LineError, nearby_codes, stdcell_library  # noqa: E402
from touqgen.model import ModelError  # noqa: E402
from touqgen.spice import (ERROR_PATTERNS, ROOT, SimulationError, corner_from_env, read_wrdata,  # noqa: E402
                           run_deck, spiceinit_text)

CELLS = ["rx_dcc", "delay_stage", "code_driver", "out_buffer", "sense_buffer", "bbpd", "tap_sampler", "averager", "comparator",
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

TABLE_STEP = 64             # duty codes between the receiver table's points
RECEIVER_CYCLES = 4         # input cycles of each receiver table run, the first two not measured
START_EDGES = 2             # controller edges at the table's code before its sense level is read
MAX_POINTS = 2              # codes that the first run may hold for branches, the second only when the model moved by two or more
POINT_EDGES = 2             # controller edges that the first run holds a new code before its state is taken
BRANCH_EDGES = 5            # least controller edges before the first state, so the branches start after start-up
MAX_BRANCHES = 3            # runs that start from the first run's state while the model moves
WIDEN_CODES = 3             # codes beyond the corrected code and one below that a bracket may reach
MIN_SPAN = 2                # least span of measured codes that sets the model's gain
CODE_LAG = 0.1e-9           # controller register delay after a clk_ctl edge
BRANCH_PHASE = 0.75         # share of an input cycle, in its low time, at which a branch starts
READ_LAG = 0.3              # controller cycles after its edge at which a decision is read


class BenchError(RuntimeError):
    pass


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


def detector_prefix(child):
    """Hierarchical prefix of one instance inside the duty detector."""
    detector = instances_of("touqgen", "duty_detector")[0][0]
    return f"xtop.{detector}.{instances_of('duty_detector', child)[0][0]}."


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
    """The detector's averager starts at the preset values and the dummy averagers at mid-supply.
    vmid is left to the operating point, which is its settled value."""
    lines = []
    chain = ladder_nodes()
    for name, nodes in instances_of("touqgen", "averager"):
        lines += [f".ic v(xtop.{name}.{node})={vdd / 2:.5g}" for node in chain[:-1]]
        lines.append(f".ic v(xtop.{nodes[1]})={vdd / 2:.5g}")
    ladder, _ = detector_paths()
    if len(preset) != len(ladder):
        raise SimulationError(f"{len(preset)} preset values for {len(ladder)} averager nodes")
    lines += [f".ic v({node})={value:.6g}" for node, value in zip(ladder, preset)]
    return lines


# DECK
def parents_snapshot(folder):
    """The parent subcircuits as they are at the start of a run, so every deck of the run
    simulates one top level even while circuits/ is edited."""
    path = Path(folder) / "parents.spice"
    path.write_text("".join((ROOT / "circuits" / f"{name}.spice").read_text() + "\n" for name in PARENTS))
    return path


def duty_sources(code, vdd):
    """alter commands that set the controller's duty code registers."""
    return [f"alter vset_{name} dc={vdd * level:g}" for name, level in duty.duty_levels(code).items()]


def saved_nodes():
    ladder, vmid = detector_paths()
    return WAVES + ladder + [vmid]


def deck(corner, parents, fin_mhz, duty_in_pct, coarse, fine, code, stop, preset, branch=None):
    """The top level at fixed line codes with the duty code registers as DC sources.

    A first run starts from an operating point with the averagers preset, saves every node and
    is paused from outside. A branch starts from a state of the first run: `branch` holds the
    node voltages and the delay to the first input edge, and the deck runs in batch mode.
    """
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    edge = EDGE_PS * 1e-12
    high = duty_in_pct / 100 * period - edge
    levels = {f"coarse_{k}": (coarse >> k) & 1 for k in range(5)}
    levels.update({f"fine_{k}": (fine >> k) & 1 for k in range(8)})
    levels.update(en=1, lost_clear=0)
    ports = ("clk_in rst_n clk_0 clk_90 clk_180 clk_270 clk_ctl " + " ".join(DECISIONS[:-1])
             + " lost lost_clear chop en " + " ".join(CODES) + " vdd 0")
    drivers = "\n".join(f"x{name} {name} {'high' if level else 'low'} vlogic 0 sg13g2_buf_1"
                        for name, level in levels.items())
    registers = "\n".join(f"vset_{name} set_{name} 0 dc {vdd * level:g}\n"
                          f"x{name} {name} set_{name} vlogic 0 sg13g2_buf_1"
                          for name, level in duty.duty_levels(code).items())
    loads = "\n".join(f"xload_{name} load_{name} {name} vlogic 0 sg13g2_buf_1"
                      for name in DECISIONS if name != "duty_hi")
    netlist = f".include {corner.netlist}" if corner.netlist else ""
    ladder, _ = detector_paths()
    saved = " ".join(f"v({name})" for name in saved_nodes())
    if branch is None:
        delay, reset = 0, f"pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})"
        start = "\n".join(initial_conditions(vdd, preset))
        tail = ""
    else:
        # The averager's other nodes (capacitor plates behind their series resistors, resistor
        # heating nodes) are left to the operating point, so the plates take the preset. So are
        # the comparator's nodes: its hold capacitors and half-switched chop gates from the
        # first run moved the preset averager's output by about 2 mV in the first nanosecond.
        delay, reset = branch["delay"], "dc {vdd}"
        fixed = dict(zip(ladder, preset))
        inside = (detector_prefix("averager"), detector_prefix("comparator"))
        start = "\n".join(f".ic v({node})={fixed.get(node, value):.9g}" for node, value in branch["state"].items()
                          if node in fixed or not node.startswith(inside))
        tail = f"""
.save {saved}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {branch["name"]}.txt {saved}
.endc"""

    return f"""touqgen duty correction on the top level, {corner.name}, {fin_mhz:g} MHz, input duty {duty_in_pct:g} %
.include {corner.header}
{netlist}
.include {parents}
.include {stdcell_library()}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* INPUT CLOCK
vclock source 0 pulse(0 {{vdd}} {delay:.6g} {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})
rsource source clk_in {SOURCE_OHMS}

* CONTROLLER OUTPUTS
* Codes and enables come from the controller's output buffers. The duty code registers are
* set just after a clk_ctl edge, as the controller updates them.
xtie_high high vlogic 0 sg13g2_tiehi
xtie_low low vlogic 0 sg13g2_tielo
vreset reset_level 0 {reset}
xreset rst_n reset_level vlogic 0 sg13g2_buf_1
{drivers}
{registers}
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

* START
{start}

.option method=trap
.tran {period / STEPS_PER_CYCLE:.4g} {stop:.6g} 0 {period / STEPS_PER_CYCLE:.4g}{tail}
.end
"""


# INTERACTIVE RUN
class Session:
    """One ngspice process on a deck, paused and resumed from here."""

    MARK = "TOUQGEN_READY"
    DRIVEN = re.compile(r"^(vdd|vlogic|source|reset_level|set_\w+)$")  # nodes that a source sets

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit_text())
        (self.folder / f"{name}.sp").write_text(text)
        self.name = name
        self.log = open(self.folder / f"{name}.log", "w")
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.started = False
        self.send("set wr_singlescale", "set wr_vecnames")

    def send(self, *commands, check=True):
        self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice ended during {commands[-1]!r}; see {self.log.name}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text if check else f"{len(lines)} lines of node voltages\n")
        self.log.flush()
        found = ERROR_PATTERNS.search(text) if check else None
        if found:
            self.close()
            raise SimulationError(f"ngspice failed on {self.name} ({found.group(0).strip()}); see {self.log.name}")
        return text

    def run_to(self, time):
        self.send("delete all", f"stop when time > {time:.6g}")
        text = self.send("resume" if self.started else "run")
        self.started = True
        if "condition met" not in text:
            raise SimulationError(f"{self.name} did not pause at {time:.4e} s; see {self.log.name}")

    def record(self):
        names = saved_nodes()
        self.send(f"wrdata {self.name}.txt " + " ".join(f"v({name})" for name in names))
        return read_wrdata(self.folder / f"{self.name}.txt", required=["time"] + [f"v({name})" for name in names])

    def state(self):
        """Every node voltage at the last time point, less the nodes that sources set."""
        listing = self.send("display")
        names = [match[1] for match in re.finditer(r"^\s*(\S+)\s*:\s*voltage,", listing, re.M)]
        names = [name for name in names if re.fullmatch(r"[\w.]+", name) and not self.DRIVEN.match(name)]
        if len(names) < 100:
            raise SimulationError(f"{self.name} lists only {len(names)} node voltages; see {self.log.name}")
        self.send("let last = length(time) - 1")
        values = {}
        for first in range(0, len(names), 100):
            chunk = names[first:first + 100]
            text = self.send("print " + " ".join(f"v({name})[last]" for name in chunk), check=False)
            for match in re.finditer(r"^v\((\S+)\)\[last\]\s*=\s*(\S+)", text, re.M):
                values[match[1]] = float(match[2])
        missing = [name for name in names if name not in values]
        if missing:
            raise SimulationError(f"no value for {len(missing)} nodes of {self.name}, first {missing[0]}")
        return values

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        self.process.wait()
        self.log.close()


# RECEIVER TABLE
def receiver_table(corner, fin_mhz, codes):
    """High time of the receiver's output in a period at each duty code, on the model bench's receiver deck."""
    folder = corner.folder / "receiver"
    run_deck(model_bench.receiver_deck(corner, fin_mhz * 1e6, codes, cycles=RECEIVER_CYCLES), folder, "receiver")
    skip = 2e-6 / fin_mhz
    period_ps = 1e6 / fin_mhz
    reference, high = [], []
    for index in range(len(codes)):
        table = read_wrdata(folder / f"rx_{index:02d}.dat", ("time", "v(clk_in)", "v(out)"))
        reference.append(model_bench.high_time_ps(table["time"], table["v(clk_in)"], corner.vdd, skip) / period_ps)
        high.append(model_bench.high_time_ps(table["time"], table["v(out)"], corner.vdd, skip) / period_ps)
    return dict(path=duty.SensePath.fit(codes, high), reference=float(np.mean(reference)))


# MEASUREMENTS ON A RECORD
def edges(table, name, vdd):
    return measure.clock_edges(table["time"], table[f"v({name})"], vdd / 2, 0.2 * vdd)


def rising_edges(table, name, vdd):
    return measure.edge_times(table["time"], table[f"v({name})"], vdd / 2, "rise", 0.2 * vdd)


def sense_level(table, vdd, start, stop):
    """Mean sense buffer output and vmid (V) over the whole input cycles from start to stop."""
    rising, _ = edges(table, "xtop.sense0", vdd)
    _, vmid = detector_paths()
    return (duty.mean_level(table["time"], table["v(xtop.sense0)"], rising, start, stop),
            duty.mean_level(table["time"], table[f"v({vmid})"], rising, start, stop))


def window_level(table, vdd, stop):
    """Sense level and vmid over the four whole input cycles before stop, one controller cycle,
    because tap 0 carries the divider's and sampler's load pattern of that length."""
    rising, _ = edges(table, "xtop.sense0", vdd)
    rising = rising[rising <= stop]
    if rising.size < 5:
        raise BenchError(f"fewer than four sense buffer cycles before {stop:.4e} s")
    return sense_level(table, vdd, rising[-5] - 1e-13, rising[-1] + 1e-13)


def ladder_fit(table, after=0.0):
    """Ideal ladder fitted on the detector's averager nodes after `after`, and the offset of its input."""
    ladder, _ = detector_paths()
    late = table["time"] >= after
    rc, offset = duty.fit_first_section(table["time"][late], table["v(xtop.sense0)"][late],
                                        np.array([table[f"v({node})"][late] for node in ladder]))
    return duty.Ladder(rc, len(ladder)), offset


def settled_at(table, ladder_model, offset, window, cycle, phase, shift=0.0):
    """Node voltages of the settled ladder `phase` after the start of the controller cycle from
    `window` on, for that cycle's recorded input plus shift, repeated."""
    time = table["time"]
    source = table["v(xtop.sense0)"] + offset + shift
    state = ladder_model.settled_state(time, source, window, cycle)
    if not 0 <= phase < cycle:
        raise BenchError(f"a branch {phase:.3e} s into a controller cycle is not within one cycle")
    knots = np.concatenate(([window], time[(time > window) & (time < window + phase)], [window + phase]))
    return ladder_model.response(knots, np.interp(knots, time, source), state)[-1]


def settling(table, ladder_model, offset, decision_edges, window, cycle, since):
    """Averager less vmid and the ideal ladder's distance from settled at each decision edge.

    The ideal ladder starts from the transistor averager's node voltages at `since` and is
    driven by the recorded sense buffer output, so it carries no error from earlier codes.
    """
    ladder, vmid = detector_paths()
    time = table["time"]
    source = table["v(xtop.sense0)"] + offset
    later = time >= since
    start = [float(np.interp(since, time, table[f"v({node})"])) for node in ladder]
    knots = np.concatenate(([since], time[later]))
    own = np.interp(time, knots, ladder_model.response(knots, np.interp(knots, time, source), start)[:, -1])
    settled = ladder_model.settled_state(time, source, window, cycle)[-1]
    difference = table[f"v({ladder[-1]})"] - table[f"v({vmid})"]
    return [(float(np.interp(edge, time, difference)), float(np.interp(edge, time, own)) - settled)
            for edge in decision_edges]


# MODEL
class Model:
    """Settled averager less the comparator's threshold against the duty code.

    The slope is the receiver table's, scaled by the top level's gain between measured sense
    levels, and the curve passes through the margin measured at the nearest code.
    """

    def __init__(self, path, levels, margins, vdd):
        self.path, self.vdd, self.margins = path, vdd, dict(margins)
        codes = np.array(list(levels), dtype=float)
        self.gain = 1.0
        if codes.max() - codes.min() >= MIN_SPAN:
            table = np.array([path.share(code) for code in codes])
            self.gain = float(np.polyfit(table, np.array(list(levels.values())), 1)[0])
            if not 0.2 < self.gain < 2.0:
                raise BenchError(f"top-level sense level moves {self.gain:.2f} times the receiver table's step")

    def through_nearest(self, known, code, scale):
        nearest = min(known, key=lambda measured: (abs(measured - code), -measured))
        return known[nearest] + self.gain * (self.path.share(code) - self.path.share(nearest)) * scale

    def margin(self, code):
        return self.through_nearest(self.margins, code, self.vdd)

    def decide(self, code):
        return self.margin(code) > 0

    def search(self):
        found = duty.rtl_search(self.decide, self.decide)
        if found.fault:
            raise BenchError(f"the model's duty search ends at a range end (flip codes {found.first}, {found.second})")
        return found

    def shift(self, code, reference):
        """Change of the sense level (V) from one code to another."""
        return self.gain * (self.path.share(code) - self.path.share(reference)) * self.vdd


# BRANCHES
class Branches:
    """Runs that start from a state of the first run at a nearby duty code, with the averager
    preset, so every checked code starts settled and pays no start-up."""

    def __init__(self, corner, parents, settings):
        self.corner, self.parents, self.settings = corner, parents, settings
        self.period = 1e-6 / settings["fin_mhz"]
        self.cycle = 4 * self.period
        self.points = {}
        self.count = 0
        self.ladder = self.offset = None

    def add(self, code, record, state, edge, level):
        """A state of the first run at `code`, taken after controller edge `edge`."""
        start = float(record["time"][-1])
        self.points[code] = dict(record=record, state=state, start=start, phase=start - edge,
                                 window=start - self.cycle, level=level)

    def preset(self, table, window, phase, shift):
        """Settled averager state `phase` after the start of one controller cycle of a record from
        `window` on, for that cycle's input shifted by `shift` (V)."""
        return settled_at(table, self.ladder, self.offset, window, self.cycle, phase, shift)

    def run(self, code, point, preset):
        self.count += 1
        name = f"branch{self.count}_code{code}"
        first = self.cycle - point["phase"]
        decided = [first, first + self.cycle]
        stop = decided[-1] + READ_LAG * self.cycle + self.period / 10
        delay = self.period - point["start"] % self.period
        text = deck(self.corner, self.parents, self.settings["fin_mhz"], self.settings["duty_in_pct"],
                    self.settings["coarse"], self.settings["fine"], code, stop, preset,
                    dict(name=name, delay=delay, state=point["state"]))
        run_deck(text, self.corner.folder, name)
        needed = ["time"] + [f"v({node})" for node in saved_nodes()]
        table = read_wrdata(self.corner.folder / f"{name}.txt", required=needed)
        vdd = self.corner.vdd
        rising = rising_edges(table, "clk_ctl", vdd)
        for edge in decided:
            if np.min(np.abs(rising - edge)) > self.period / 5:
                raise BenchError(f"{name}: no clk_ctl edge near {edge:.4e} s, where the first run puts one")
        found = settling(table, self.ladder, self.offset, decided, decided[0], self.cycle, 0.0)
        sense, vmid = window_level(table, vdd, decided[-1])
        result = dict(name=name, code=code, table=table, decided=decided, found=found, sense=sense, vmid=vmid, vdd=vdd)
        print(f"{name}: sense level {100 * sense / vdd:.3f} % of vdd, averager less vmid and leftover from settled "
              f"{', '.join(f'{1e3 * m:+.3f}/{1e3 * l:+.3f}' for m, l in found)} mV; "
              f"{cpu_minutes():.2f} CPU minutes so far")
        return result


def branch_at(branches, model, target):
    """A branch at `target` from the first run's state at the nearest code, with the averager
    preset from that state's last controller cycle of input shifted by the model to the target."""
    nearest = min(branches.points, key=lambda known: (abs(known - target), known))
    point = branches.points[nearest]
    preset = branches.preset(point["record"], point["window"], 0.0, model.shift(target, nearest))
    return branches.run(target, point, preset)


def settled_sides(result, period):
    """(chop 0, chop 1) settled decisions of a branch, None where settling is not shown."""
    table, vdd = result["table"], result["vdd"]
    decisions = duty.read_decisions(table["time"], table["v(clk_ctl)"], table["v(chop)"], table["v(duty_hi)"],
                                    vdd, lag=READ_LAG)
    sides = {}
    for edge_time, (margin, leftover) in zip(result["decided"], result["found"]):
        chop, high = duty.decision_at(decisions, edge_time, period / 2)
        sides[chop] = duty.settled_side(high, margin, leftover)
        print(f"code {result['code']} ({result['name']}), chop {chop}: duty_hi {int(high)}, averager less vmid "
              f"{1e3 * margin:+.3f} mV, leftover from settled {1e3 * leftover:+.3f} mV, settled decision "
              f"{'not shown' if sides[chop] is None else int(sides[chop])}")
    if sorted(sides) != [0, 1]:
        raise BenchError(f"the two decisions at code {result['code']} do not cover both chop states")
    return sides[0], sides[1]


def end_phases(result, period, vdd):
    """Duty of each phase over the four and a half input cycles before a branch's last decision."""
    table = result["table"]
    stop = result["decided"][-1] - period / 4
    start = max(period / 20, stop - 4.5 * period)
    return duty.phase_duties({name: edges(table, name, vdd) for name in duty.PHASES}, start, stop)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime) / 60


def main():
    sys.stdout.reconfigure(line_buffering=True)
    # A hand run also takes the leaves that the parents gained since the cell list was written.
    extra = [name for name in ("code_driver",) if (ROOT / "circuits" / f"{name}.spice").is_file()]
    try:
        fin_mhz = float(os.environ["SIGNOFF_FIN_MHZ"])
        duty_in_pct = float(os.environ["SIGNOFF_DUTY_IN_PCT"])
    except (KeyError, ValueError):
        print("duty bench needs SIGNOFF_FIN_MHZ and SIGNOFF_DUTY_IN_PCT", file=sys.stderr)
        return 2
    hand = ROOT / "build" / "hand" / f"duty_{os.environ.get('TOUQGEN_CORNER', 'typ')}_{duty_in_pct:g}_{fin_mhz:g}"
    corner = corner_from_env(cells=CELLS + extra, folder=hand)
    vdd = corner.vdd
    period = 1e-6 / fin_mhz
    cycle = 4 * period
    print(f"corner {corner.name}, {fin_mhz:g} MHz, input duty {duty_in_pct:g} %")
    print("runs: line code from the line bench's deck; receiver table from the model bench's receiver deck; "
          "schematic top level (transistors): a first run from reset that visits the codes that the model asks "
          "for, then one run for each checked code from the first run's state with the averager preset; "
          "corrected code from the model fitted to the top level's sense levels")

    session = None
    try:
        # LINE AND RECEIVER
        parents = parents_snapshot(corner.folder)
        coarse, fine, _ = nearby_codes(period * 1e12, corner, name="duty_codes", refine=True)
        side = 1 if duty_in_pct <= 50 else -1
        codes = [side * code for code in range(0, duty.DUTY_TOP, TABLE_STEP)] + [side * duty.DUTY_TOP]
        table = receiver_table(corner, fin_mhz, codes)
        path = table["path"]
        first = duty.table_search(path, table["reference"], duty_in_pct).result.code
        print(f"line code ({coarse}, {fine}); receiver table at {len(codes)} codes, code {first} from the table alone; "
              f"{cpu_minutes():.2f} CPU minutes so far")

        # FIRST RUN
        preset = (duty.table_duty(path, table["reference"], duty_in_pct, first) * vdd,) * 3
        stop = RESET_NS * 1e-9 + 200 * period
        session = Session(deck(corner, parents, fin_mhz, duty_in_pct, coarse, fine, first, stop, preset),
                          corner.folder, "first")
        session.run_to(RESET_NS * 1e-9 + 4.5 * period)
        rising = rising_edges(session.record(), "clk_ctl", vdd)
        if rising.size == 0:
            raise BenchError("clk_ctl has not started 4.5 input cycles after reset")
        base = float(rising[0])

        def edge(index):
            return base + index * cycle

        index, current = START_EDGES, first
        session.run_to(edge(index) + CODE_LAG)
        record = session.record()
        ladder, vmid_node = detector_paths()
        ctl = rising_edges(record, "clk_ctl", vdd)
        sampled = duty.sampled_offset(record["time"], record[f"v({ladder[-1]})"] - record[f"v({vmid_node})"], ctl)
        levels, margins = {}, {}
        settings = dict(fin_mhz=fin_mhz, duty_in_pct=duty_in_pct, coarse=coarse, fine=fine)
        branches = Branches(corner, parents, settings)

        def first_run_level(code, stop):
            """Sense level, and the margin that the settled averager would have against vmid."""
            _, offset = ladder_fit(record, edge(1))
            sense, vmid = window_level(record, vdd, stop)
            levels.pop(code, None)
            margins.pop(code, None)
            levels[code], margins[code] = sense / vdd, sense + offset + sampled - vmid
            print(f"code {code}: sense level {100 * sense / vdd:.3f} % of vdd, vmid {100 * vmid / vdd:.3f} %, "
                  f"margin of the settled averager {1e3 * margins[code]:+.3f} mV")
            return sense

        first_run_level(first, edge(index))
        print(f"sampled against mean averager less vmid {1e3 * sampled:+.3f} mV")

        # FIRST RUN
        # The run holds each code that the model asks to check, and its state there, late in the
        # controller cycle and in the input's low time, is the start of that code's branch.
        for visit in range(MAX_POINTS + 1):
            model = Model(path, levels, margins, vdd)
            code = model.search().code
            wanted = [known for known in (code, code - 1) if known not in branches.points]
            print(f"model on codes {sorted(levels)}: gain {model.gain:.3f}, corrected code {code}")
            if not wanted or visit == MAX_POINTS or any(abs(code - known) <= 1 for known in branches.points):
                break
            if visit:
                session.run_to(edge(index) + CODE_LAG)
            target = min(wanted, key=lambda known: (abs(known - current), known))
            if target != current:
                session.send(*duty_sources(target, vdd))
                current = target
                hold = POINT_EDGES
            else:
                hold = max(1, BRANCH_EDGES - index)
            index += hold
            start = period * (np.floor((edge(index) - 1.1 * period) / period - BRANCH_PHASE) + BRANCH_PHASE)
            session.run_to(start)
            record = session.record()
            state = session.state()
            sense = first_run_level(current, start)
            branches.add(current, record, state, edge(index - 1), sense)
            print(f"state at {float(record['time'][-1]) * 1e9:.3f} ns at code {current}, {len(state)} node voltages")
        session.close()
        session = None
        branches.ladder, branches.offset = ladder_fit(record, edge(1))
        print(f"averager section {branches.ladder.rc * 1e9:.2f} ns, input offset {1e3 * branches.offset:+.2f} mV; "
              f"{cpu_minutes():.2f} CPU minutes so far")

        # CHECKED CODES
        # A branch's own margins, less what the averager still had to settle, replace the
        # first run's estimate at that code. The gain comes from the branches' codes alone.
        results = {}
        while True:
            settled = {known: share for known, share in levels.items() if known in results} or {current: 0.0}
            model = Model(path, settled, margins, vdd)
            search = model.search()
            code = search.code
            needed = [wanted for wanted in (code, code - 1) if wanted not in results]
            print(f"model: gain {model.gain:.3f} from codes {sorted(settled)}, margins at {sorted(margins)}, "
                  f"flip codes {search.first} and {search.second}, corrected code {code}")
            if not needed or branches.count >= MAX_BRANCHES:
                break
            results[needed[0]] = branch_at(branches, model, needed[0])
            levels.pop(needed[0], None)
            margins.pop(needed[0], None)
            levels[needed[0]] = results[needed[0]]["sense"] / vdd
            margins[needed[0]] = float(np.mean([margin - leftover for margin, leftover in results[needed[0]]["found"]]))

        # BRACKET
        # Where the code and one below do not show the search ending at the code, checked codes
        # further out are added until each chop state reads low at one of them and high at another.
        sides = {known: settled_sides(result, period) for known, result in results.items()}
        bracket = None
        if code in sides and code - 1 in sides and duty.brackets(sides[code - 1], sides[code]):
            bracket = duty.Bracket(code, code, code, code)
        widened = bracket is None
        while bracket is None:
            bracket = duty.widened_bracket(sides)
            if bracket is not None:
                break
            bounds = [duty.flip_bounds(sides, chop) for chop in (0, 1)]
            below = min(sides) - 1 if any(low is None for low, _ in bounds) else None
            above = max(sides) + 1 if any(high is None for _, high in bounds) else None
            target = below if below is not None and (above is None or code - below <= above - code) else above
            if not code - 1 - WIDEN_CODES <= target <= code + WIDEN_CODES:
                raise BenchError(f"no settled decisions either side of code {code} within {WIDEN_CODES} codes "
                                 f"beyond it and one below; checked codes {sorted(sides)}")
            results[target] = branch_at(branches, model, target)
            levels[target] = results[target]["sense"] / vdd
            sides[target] = settled_sides(results[target], period)
        print(f"bracket: codes {bracket.lower} to {bracket.upper}, the duty loop applies {bracket.least} to "
              f"{bracket.most}{', widened' if widened else ''}")

        # PHASES AT THE BRACKET'S ENDS
        ends = sorted({bracket.lower, bracket.upper})
        phases = {end: end_phases(results[end], period, vdd) for end in ends}
        if len(ends) == 1:
            ((low_name, low), (high_name, high)) = duty.extremes(phases[ends[0]])
            low_code = high_code = ends[0]
        else:
            (low_name, low_code, low), (high_name, high_code, high) = duty.widened_extremes(phases)
        result = results[ends[0]]
        table = result["table"]
        stop = result["decided"][-1] - period / 4
        tap0, _ = edges(table, "xtop.tap0", vdd)
        tap4, _ = edges(table, "xtop.tap4", vdd)
        _, errors = measure.phase_errors(tap0, tap4[(tap4 >= stop - 4.5 * period) & (tap4 <= stop)])
    except (SimulationError, LineError, BenchError, ModelError, measure.MeasurementError, OSError) as error:
        if session is not None:
            session.close()
        print(f"duty bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.6g}")
        return 1

    found = [pair for result in results.values() for pair in result["found"]]
    known = sorted(levels)
    step = min(zip(known, known[1:]), key=lambda pair: abs(pair[0] + pair[1] + 1 - 2 * code))
    figures = {
        "phase_min_pct": low,
        "phase_max_pct": high,
        **{f"{name}{label}_pct": value for end, label in zip(ends, ("", "_upper"))
           for name, value in phases[end].items()},
        "bracket": 1.0,
        "bracket_low_code": bracket.lower,
        "bracket_high_code": bracket.upper,
        "bracket_widened": float(widened),
        "model_code": code,
        "model_flip_chop0": search.first,
        "model_flip_chop1": search.second,
        "model_code_from_table": first,
        "model_gain": model.gain,
        "sampled_offset_mv": 1e3 * sampled,
        "decision_margin_mv": 1e3 * min(abs(margin) for margin, _ in found),
        "settling_leftover_mv": 1e3 * max(abs(leftover) for _, leftover in found),
        "sense_step_pct": 100 * (levels[step[1]] - levels[step[0]]) / (step[1] - step[0]),
        "branch_runs": branches.count,
        "lock_coarse": coarse,
        "lock_fine": fine,
        "line_error_ps": float(np.mean(errors)) * 1e12,
        "first_run_cycles": max(point["start"] for point in branches.points.values()) / period,
    }
    figures["cpu_minutes"] = cpu_minutes()
    print(f"lowest phase {low_name} at code {low_code}, highest phase {high_name} at code {high_code} "
          f"({', '.join(results[end]['name'] for end in ends)}, schematic top level)")
    print(f"figures: phase and line figures from the schematic top level ({', '.join(results[end]['name'] for end in ends)}); "
          f"bracket, decision and settling figures from the transistor detector in "
          f"{', '.join(result['name'] for result in results.values())}; model figures from the model fitted at this "
          f"corner; cpu_minutes from the whole bench")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
