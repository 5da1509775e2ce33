#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from touqgen import duty, measure  # noqa: E402
from touqgen.line import stdcell_library  # noqa: E402
from touqgen.spice import ROOT, SimulationError, corner_from_env, read_wrdata, run_deck  # noqa: E402

CELLS = ["sense_buffer", "out_buffer", "averager", "comparator", "bias"]
FIN_MHZ = 600
EDGE_PS = 50
SOURCE_OHMS = 50
STEPS_PER_CYCLE = 50
RESET_NS = 1.0
CONTROL_DELAY_PS = 300      # clk_ctl after the input's rising edge, about the divider's delay
TAP_LOAD_FF = 120

# DUTY RAMP
# Input cycles: a hold, then a rise from LOW_PCT to HIGH_PCT and a fall back. The tap driver
# takes about 2.5 % off the source's duty and the buffers give about 1.4 % back, so the span is
# centred where the output reads 50 %. Each chop state's threshold must lie inside it, and it sits
# the averager's lag (0.8 % at typical, 2 % at slow) plus the comparator's own offset (about 1 % of
# duty, one sigma) away from the balance. A detector outside the span fails the run. A chop
# state decides once in eight input cycles, so one decision steps the duty by about 0.33 %.
# Decisions during the hold are left out, because the averager is still leaving its preset.
LOW_PCT, HIGH_PCT = 46.5, 55.5
HOLD_CYCLES = 24
RAMP_CYCLES = 220
TAIL_CYCLES = 8
WAVES = ["tap", "sense", "clk_0", "clk_ctl", "chop", "duty_hi", "xdetector.average", "xdetector.vmid"]


def clock_source(duties, period, edge):
    """PWL points of a clock whose k-th cycle has duties[k] % at its 50 % points."""
    points = ["0 0"]
    for k, share in enumerate(duties / 100):
        start = k * period + period / 4
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {{vdd}}",
                   f"{start + share * period:.6e} {{vdd}}", f"{start + share * period + edge:.6e} 0"]
    return "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))


def deck(corner, duties):
    vdd = corner.vdd
    period = 1e-6 / FIN_MHZ
    edge = EDGE_PS * 1e-12
    stop = (len(duties) + 0.5) * period
    control = period / 4 + edge / 2 + CONTROL_DELAY_PS * 1e-12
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
+ {clock_source(duties, period, edge)} )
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
* clk_ctl runs at a quarter of the input, as the divider gives it; chop toggles on every
* clk_ctl edge and duty_hi goes to the controller's first synchronizer flop.
xtie en vlogic 0 sg13g2_tiehi
vcontrol control 0 pulse(0 {{vdd}} {control:.6e} {edge:.4g} {edge:.4g} {2 * period - edge:.6e} {4 * period:.6e})
xcontrol clk_ctl control vlogic 0 sg13g2_buf_4
vreset reset_level 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {{vdd}})
xreset rst_n reset_level vlogic 0 sg13g2_buf_1
xchop chop chop_b clk_ctl chop_b rst_n vlogic 0 sg13g2_dfrbp_1
xsync sync sync_b clk_ctl duty_hi rst_n vlogic 0 sg13g2_dfrbp_1

* PRESET AVERAGER
* vmid is left to the operating point, which is its settled value.
.ic v(xdetector.average)={preset:.5g} v(xdetector.xaverage.n1)={preset:.5g} v(xdetector.xaverage.n2)={preset:.5g}

.option method=trap
.save {" ".join(f"v({name})" for name in WAVES)}
.tran {period / STEPS_PER_CYCLE:.4g} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata detector.txt {" ".join(f"v({name})" for name in WAVES)}
.endc
.end
"""


def main():
    corner = corner_from_env(cells=CELLS)
    vdd = corner.vdd
    cycles = HOLD_CYCLES + 2 * RAMP_CYCLES + TAIL_CYCLES
    duties = duty.ramp_duties(cycles, LOW_PCT, HIGH_PCT, HOLD_CYCLES, RAMP_CYCLES)
    print(f"corner {corner.name}, seed {os.environ.get('SIGNOFF_SEED', 'none')}: duty detector on the schematic "
          f"(sense buffer, averager, bias, chopped comparator), source duty ramped {LOW_PCT} to {HIGH_PCT} % and back; "
          "error_pct is the balance duty of the out_buffer output on the same tap less 50 %, tap_error_pct that of the tap")
    try:
        run_deck(deck(corner, duties), corner.folder, "detector")
        table = read_wrdata(corner.folder / "detector.txt", ["time"] + [f"v({name})" for name in WAVES])
        rising, falling = measure.clock_edges(table["time"], table["v(tap)"], vdd / 2, 0.2 * vdd)
        duty_time, duty_pct = duty.cycle_duty(rising, falling)
        period = 1e-6 / FIN_MHZ
        decisions = duty.read_decisions(table["time"], table["v(clk_ctl)"], table["v(chop)"], table["v(duty_hi)"], vdd,
                                        after=(HOLD_CYCLES + 0.25) * period)
        thresholds = duty.ramp_thresholds(decisions, duty_time, duty_pct)
        rising, falling = measure.clock_edges(table["time"], table["v(clk_0)"], vdd / 2, 0.2 * vdd)
        output = duty.ramp_thresholds(decisions, *duty.cycle_duty(rising, falling))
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
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
