#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import duty, measure  # noqa: E402
from touqgen.line import stdcell_library  # noqa: E402
from touqgen.spice import (ERROR_PATTERNS, ROOT, SimulationError, corner_from_env, read_wrdata,  # noqa: E402
                           spiceinit_text)

CELLS = ["sense_buffer", "out_buffer", "averager", "comparator", "bias"]
FIN_MHZ = 600
EDGE_PS = 50
SOURCE_OHMS = 50
STEPS_PER_CYCLE = 50
CONTROL_DELAY_PS = 300      # clk_ctl after the input's rising edge, about the divider's delay
CHOP_DELAY_PS = 220         # chop source after the clk_ctl source, so chop rises about 190 ps after clk_ctl
CHOP_SHORTEN_PS = 25        # and falls about 170 ps after it, as the flop's output did
TAP_LOAD_FF = 120

# DUTY RAMP
# Input cycles: a hold, then a rise from LOW_PCT to HIGH_PCT and a fall back. The tap driver
# takes about 2.5 % off the source's duty and the buffers give about 1.4 % back, so the span is
# centred where the output reads 50 %. Each chop state's threshold must lie inside it, and it sits
# the averager's lag (0.8 % at typical, 2 % at slow) plus the comparator's own offset (about 1 % of
# duty, one sigma) away from the balance. A detector outside the span fails the run. A chop
# state decides once in eight input cycles, so one decision steps the duty by about 0.33 %.
# The averager is preset within about 0.2 % of its level at LOW_PCT, and the rest decays over
# the hundred or more ramp cycles before the first crossing, so the hold only covers the
# comparator's first two clocks, whose decisions are left out.
LOW_PCT, HIGH_PCT = 46.5, 55.5
HOLD_CYCLES = 8
RAMP_CYCLES = 220
TAIL_CYCLES = 8
WAVES = ["tap", "sense", "clk_0", "clk_ctl", "chop", "duty_hi", "xdetector.average", "xdetector.vmid"]

# TURN AND END OF THE RAMP
# The run is paused after every decision. Once both chop states have decided high for long
# enough, the ramp turns down from where it is, and once both have decided low twice the run
# ends. The ramp above the later rising crossing and below the earlier falling one then costs
# no cycles. After the turn the averager's lag changes sign over a few of its time constants,
# so the duty must still fall by several lags before a falling crossing. The rise past the
# later crossing is sized from a lag guess for the corner, and the run fails when the measured
# lag shows that the falling crossings came too soon.
LAG_GUESS_PCT = {"typ": 1.0, "fast": 1.0, "slow": 2.4}
TURN_LAGS = 2.2            # rise past the later rising crossing before the turn, in lag guesses
SETTLED_LAGS = 4.0         # least fall from the turn to either falling crossing, in measured lags
END_DECISIONS = 2          # low decisions of each chop state after the turn that end the run
TAIL_EDGES = 2             # comparator clock edges recorded after the last decision
AHEAD_CYCLES = 12          # input cycles given to the source at each pause after the turn
PROMPT = re.compile(r"^ngspice \d+ -> ")  # the echo of each command in pipe mode
FLOP = "sg13g2_dfrbp_1"
CHOP_PORTS = {"CLK": "clk_ctl"}
SYNC_PORTS = {"D": "duty_hi", "CLK": "clk_ctl"}


def clock_points(duties, period, edge, vdd, first=0):
    """PWL (time, volts) points of a clock whose cycle first + k has duties[k] % at its 50 % points."""
    points = []
    for k, share in enumerate(np.asarray(duties) / 100, start=first):
        start = k * period + period / 4
        points += [(start, 0.0), (start + edge, vdd), (start + share * period, vdd), (start + share * period + edge, 0.0)]
    return points


def clock_source(duties, period, edge, vdd):
    """PWL text of that clock from time 0."""
    words = ["0 0"] + [f"{time:.6e} {volts:.4g}" for time, volts in clock_points(duties, period, edge, vdd)]
    return "\n+ ".join(" ".join(words[i:i + 4]) for i in range(0, len(words), 4))


def turned_duties(duties, turn):
    """Duties from cycle `turn` on, falling from the duty of cycle turn - 1 at the ramp's own rate to LOW_PCT."""
    rate = (HIGH_PCT - LOW_PCT) / RAMP_CYCLES
    count = len(duties) - turn
    return np.maximum(duties[turn - 1] - rate * np.arange(1, count + 1), LOW_PCT)


# PAUSED RUN
class PausedRun:
    """ngspice on the deck in pipe mode, run on from one pause to the next."""

    DONE = "DETECTOR_PAUSE_DONE"

    def __init__(self, text, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / f"{name}.sp").write_text(text)
        self.path = folder / f"{name}.log"
        self.log = self.path.open("w")
        self.started = False
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True,
                                        env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def ask(self, *commands):
        """Output of the commands, which must hold no ngspice error."""
        self.process.stdin.write("\n".join(commands) + f"\necho {self.DONE}\n")
        self.process.stdin.flush()
        reply = []
        line = self.process.stdout.readline()
        while line.strip() != self.DONE:
            if not line:
                raise SimulationError(f"ngspice ended during {commands[-1]!r}; see {self.path}")
            reply.append(line)
            line = self.process.stdout.readline()
        text = "".join(reply)
        self.log.write(text)
        error = ERROR_PATTERNS.search(text)
        if error:
            raise SimulationError(f"ngspice failed at {commands[-1]!r} ({error.group(0).strip()}); see {self.path}")
        return text

    def run_to(self, time):
        text = self.ask("delete all", f"stop when time > {time:.6e}", "resume" if self.started else "run")
        self.started = True
        if "condition met" not in text:
            raise SimulationError(f"the run did not pause at {time:.4e} s; see {self.path}")

    def level(self, node, time):
        text = self.ask(f"meas tran probe find v({node}) at={time:.6e}")
        found = re.search(r"^probe\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"no level of {node} at {time:.4e} s; see {self.path}")
        return float(found[1])

    def close(self):
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        self.log.close()


def flop_inputs(cell, ports, name, supply, library=None):
    """Gate-only copies of a kit cell's devices on the given ports ({port: net}), drains and sources on their rail."""
    text = Path(library or stdcell_library()).read_text()
    found = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SimulationError(f"the kit's cell library holds no {cell}")
    missing = set(ports) - set(found[1].split())
    if missing:
        raise SimulationError(f"{cell} has no port {', '.join(sorted(missing))}")
    lines = []
    for words in (text_line.split() for text_line in found[2].splitlines()):
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos") or words[2] not in ports:
            continue
        rail = "0" if words[5] == "sg13_lv_nmos" else supply
        sizes = [word for word in words[6:] if not word.lower().startswith("m=")]
        lines.append(f"x{name}_{words[0][1:].lower()} {rail} {ports[words[2]]} {rail} {rail} {words[5]} {' '.join(sizes)}")
    if {line.split()[2] for line in lines} != set(ports.values()):
        raise SimulationError(f"{cell} has no device gate on every one of {', '.join(ports)}")
    return lines


def deck(corner, duties):
    vdd = corner.vdd
    period = 1e-6 / FIN_MHZ
    edge = EDGE_PS * 1e-12
    stop = (len(duties) + 0.5) * period
    control = period / 4 + edge / 2 + CONTROL_DELAY_PS * 1e-12
    chop = control + 4 * period + CHOP_DELAY_PS * 1e-12
    netlist = f".include {corner.netlist}" if corner.netlist else ""
    preset = (LOW_PCT - 1.0) / 100 * vdd
    return f"""duty detector against the duty of its input, {FIN_MHZ} MHz
.include {corner.header}
{netlist}
.include {ROOT / 'circuits' / 'duty_detector.spice'}
.include {stdcell_library()}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

* INPUT CLOCK
* The duty ramps slowly, so the averager's lag is the same on the way up and down.
vclock source 0 pwl(
+ {clock_source(duties, period, edge, vdd)} )
rsource source clk_in {SOURCE_OHMS}

* TAP DRIVER
* Two kit inverters and the tap's estimated load give edges like those of tap 0 in the top
* level (about 210 ps rising and 160 ps falling, 20 to 80 %), because the sense buffer's duty
* shift depends on them. The duty is read on the tap itself.
xn1 mid clk_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
xp1 mid clk_in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
xn2 tap mid 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24u ps=4.32u
xp2 tap mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3u ps=5.84u
ctap tap 0 {TAP_LOAD_FF}f ; next stage input and detector gates of a tap, estimated

* OUTPUT BUFFER
* The serializer output on the same tap, which the duty rows judge.
xout tap clk_0 buffer_mid vdd 0 out_buffer
cout clk_0 0 40f

* DETECTOR
* The sense buffer follows the output buffer's first stage, as in the top level.
xsense buffer_mid sense vdd 0 sense_buffer
xdetector sense clk_ctl chop en duty_hi vdd 0 duty_detector

* CONTROLLER SIDE
* clk_ctl runs at a quarter of the input, as the divider gives it. chop toggles from the
* second clk_ctl edge on, with the timing that a reset kit flop toggling on clk_ctl gave it,
* and reaches the comparator through a kit buffer. duty_hi goes to the controller's first
* synchronizer flop.
xtie en vlogic 0 sg13g2_tiehi
vcontrol control 0 pulse(0 {{vdd}} {control:.6e} {edge:.4g} {edge:.4g} {2 * period - edge:.6e} {4 * period:.6e})
xcontrol clk_ctl control vlogic 0 sg13g2_buf_4
vchop chop_source 0 pulse(0 {{vdd}} {chop:.6e} {edge:.4g} {edge:.4g} {4 * period - edge - CHOP_SHORTEN_PS * 1e-12:.6e} {8 * period:.6e})
xchop chop chop_source vlogic 0 sg13g2_buf_1

* FLOP INPUTS
* Neither flop's own switching reaches the detector, so only the devices on their clock and
* data inputs are kept, as gate-only copies. The two flops were two fifths of the deck's devices.
{chr(10).join(flop_inputs(FLOP, CHOP_PORTS, "chop", "vlogic") + flop_inputs(FLOP, SYNC_PORTS, "sync", "vlogic"))}

* PRESET AVERAGER
* vmid is left to the operating point, which is its settled value.
.ic v(xdetector.average)={preset:.5g} v(xdetector.xaverage.n1)={preset:.5g} v(xdetector.xaverage.n2)={preset:.5g}

.option method=trap
.save {" ".join(f"v({name})" for name in WAVES)}
.tran {period / STEPS_PER_CYCLE:.4g} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4g}
.end
"""


def ramp_run(corner, duties):
    """The paused run of the duty ramp, turned and ended on the decisions; returns the turn time in s or None."""
    vdd = corner.vdd
    period = 1e-6 / FIN_MHZ
    cycle = 4 * period
    edge = EDGE_PS * 1e-12
    control = period / 4 + edge / 2 + CONTROL_DELAY_PS * 1e-12
    stop = (len(duties) + 0.5) * period
    step_pct = 2 * cycle / period * (HIGH_PCT - LOW_PCT) / RAMP_CYCLES
    rise = math.ceil(TURN_LAGS * LAG_GUESS_PCT.get(corner.name, max(LAG_GUESS_PCT.values())) / step_pct)
    run = PausedRun(deck(corner, duties), corner.folder, "detector")
    try:
        decided = {0: [], 1: []}
        turn = turned_at = None
        index = math.ceil((HOLD_CYCLES * period - control) / cycle)
        while control + (index + 1) * cycle < stop:
            taken = control + index * cycle
            read = taken + 0.9 * cycle
            run.run_to(read)
            chop = int(run.level("chop", taken - cycle / 4) > vdd / 2)
            decided[chop].append(run.level("duty_hi", read) > vdd / 2)
            index += 1
            following = math.ceil((read - period / 4) / period)  # the next input cycle to start
            if turn is None and all(len(highs) >= rise and all(highs[-rise:]) for highs in decided.values()):
                turn, turned_at = {chop: len(highs) for chop, highs in decided.items()}, read
                falling = np.concatenate((duties[:following], turned_duties(duties, following)))
            if turned_at is not None:
                # ngspice reads at most 1024 characters of a command, and sixteen cycles of points
                # ran past that, so the source gets the next twelve cycles at every pause.
                points = clock_points(falling[following:following + AHEAD_CYCLES], period, edge, vdd, following)
                reply = run.ask("alter @vclock[pwl] = [ " + " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points) + " ]")
                said = [line for line in reply.splitlines() if line.strip() and not PROMPT.match(line)]
                if said:
                    raise SimulationError(f"the input source was not altered: {said[0].strip()}")
            if turn is None and read > (HOLD_CYCLES + RAMP_CYCLES) * period:
                turn = {chop: len(highs) for chop, highs in decided.items()}
            elif turn is not None and all(len(highs) - turn[chop] >= END_DECISIONS and not any(highs[-END_DECISIONS:])
                                          for chop, highs in decided.items()):
                break
        run.run_to(min(control + (index + TAIL_EDGES) * cycle, stop))
        run.ask("set wr_singlescale", "set wr_vecnames", "wrdata detector.txt " + " ".join(f"v({name})" for name in WAVES))
    finally:
        run.close()
    return turned_at


def turn_margin_lags(turned_at, duty_time, duty_pct, thresholds):
    """Fall from the duty at the turn to the nearer falling crossing, in lags of the ramp."""
    if thresholds.lag_pct <= 0:
        raise measure.MeasurementError(f"the ramp shows a lag of {thresholds.lag_pct:.3f} %, not a positive one")
    return (float(np.interp(turned_at, duty_time, duty_pct)) - max(thresholds.down)) / thresholds.lag_pct


def main():
    corner = corner_from_env(cells=CELLS)
    vdd = corner.vdd
    cycles = HOLD_CYCLES + 2 * RAMP_CYCLES + TAIL_CYCLES
    duties = duty.ramp_duties(cycles, LOW_PCT, HIGH_PCT, HOLD_CYCLES, RAMP_CYCLES)
    print(f"corner {corner.name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}: duty detector on the schematic "
          f"(sense buffer, averager, bias, chopped comparator), source duty ramped up from {LOW_PCT} % (at most to {HIGH_PCT} %), "
          "turned once both chop states decide high and ended once both decide low again; "
          "error_pct is the balance duty of the out_buffer output on the same tap less 50 %, tap_error_pct that of the tap")
    try:
        turned_at = ramp_run(corner, duties)
        table = read_wrdata(corner.folder / "detector.txt", ["time"] + [f"v({name})" for name in WAVES])
        rising, falling = measure.clock_edges(table["time"], table["v(tap)"], vdd / 2, 0.2 * vdd)
        duty_time, duty_pct = duty.cycle_duty(rising, falling)
        period = 1e-6 / FIN_MHZ
        decisions = duty.read_decisions(table["time"], table["v(clk_ctl)"], table["v(chop)"], table["v(duty_hi)"], vdd,
                                        after=(HOLD_CYCLES + 0.25) * period)
        thresholds = duty.ramp_thresholds(decisions, duty_time, duty_pct)
        rising, falling = measure.clock_edges(table["time"], table["v(clk_0)"], vdd / 2, 0.2 * vdd)
        output_time, output_pct = duty.cycle_duty(rising, falling)
        output = duty.ramp_thresholds(decisions, output_time, output_pct)
        margin = None
        if turned_at is not None:
            margin = min(turn_margin_lags(turned_at, duty_time, duty_pct, thresholds),
                         turn_margin_lags(turned_at, output_time, output_pct, output))
            if margin < SETTLED_LAGS:
                raise measure.MeasurementError(f"the ramp turned {margin:.2f} lags above a falling crossing, "
                                               f"{SETTLED_LAGS} needed for the averager to settle its lag")
    except (SimulationError, measure.MeasurementError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "error_pct": output.balance_pct - 50.0,
        "tap_error_pct": thresholds.balance_pct - 50.0,
        "offset_pct": output.offset_pct,
        "lag_pct": output.lag_pct,
        "up_chop0_pct": output.up[0],
        "up_chop1_pct": output.up[1],
        "down_chop0_pct": output.down[0],
        "down_chop1_pct": output.down[1],
    }
    figures["input_cycles"] = float(table["time"][-1] / period)
    if margin is not None:
        figures["turn_margin_lags"] = margin
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
