# touqgen

touqgen is a delay-locked quadrature clock generator for the transmit side of a serial link, on IHP SG13G2 with 1.2 V core devices. From the link PLL's 450 to 600 MHz clock it makes the four phases at 0, 90, 180 and 270 degrees that a quarter-rate 4:1 serializer needs for 1.8 to 2.4 Gb/s. The loop is digital. A bang-bang phase detector and a tap-sampling range check feed a controller that sets one coarse and one fine code shared by every delay stage, and a duty loop trims the input receiver.

```
                 dcc_pu/dcc_pd[6:0]                 coarse[4:0], fine[7:0] to all five stages
                        |                                             |
 clk_in --> [rx_dcc] --> [stage 0] -tap0-> [stage 1] -tap1-> [stage 2] -tap2-> [stage 3] -tap3-> [stage 4] -tap4
                          (replica)     |                |                |                |                |
                                   [out_buffer] clk_0  [out_buffer] clk_90 ... clk_180  ... clk_270   [out_buffer] dummy
                                   [sense_buffer] s0   [sense_buffer] s1   ...              ...       [sense_buffer] dummy
 tap0 (ref), tap4 (fb) --> [bbpd] --> up                tap0, tap1..tap4 --> [tap_sampler] --> rise[2:0], fall[2:0], active
 tap0 --> [div4] --> clk_ctl (112.5 to 150 MHz)         rx out --> [loss_detector] --> idle, lost
 s0 --> [duty_detector] --> duty_hi

 up, rise, fall, active, duty_hi, lost --> [touqgen_ctrl, SystemVerilog] --> codes, chop, lost_clear, locked, duty_fault
```

Stage 0 is a replica outside the loop, so tap 0 has the same slew and load as taps 1 to 4. The loop holds the delay from tap 0 to tap 4 at one input period, so each stage is a quarter period. Each stage is two equal inverters, and each inverter drives half of the stage's 5-bit cap_cmim coarse bank and 8-bit switched MOS-capacitor fine bank, so a P/N imbalance moves both edges alike.

## Results

Figures are from the sign-off run of this tree (`signoff run signoff/touqgen.toml`, run once on a clean clone as CI runs it). "Schematic" means transistor-level SPICE with junction areas and estimated wire loads; no block is drawn or extracted yet. "Model" means the Python loop model fitted to the block benches of the same corner. Random jitter is an estimate from device noise, not the jitter of a noiseless run.

| Row | Limit | Figure (typical / slow / fast) | Run | Status |
|---|---|---|---|---|
| lock_typical | locked at 450 and 600 MHz | locked at both, 65 controller cycles after the preset | loop, schematic with the Verilated controller | met |
| lock_corners | locked at every corner | locked at typical and fast at both ends, at slow at 450 MHz; slow, 600 MHz did not run | loop, schematic | pending |
| range_high | at least 600 MHz | 943 / 656 / 1287 MHz | line, schematic | met |
| range_low | at most 450 MHz | 272 / 173 / 410 MHz | line, schematic | met |
| coarse_overlap | at least 0 ps | 167 / 203 / 143 ps | line, schematic | met |
| spacing | at most 2.0° at 600 MHz | 0.32 / 0.47 / 0.34° | spacing, schematic, open loop at the detector's balance | met |
| spacing_mismatch | at most 2.0°, 3σ of 30 samples | 1.71° (mean 0.81°, σ 0.30°) | spacing, schematic, typical | met |
| duty_low, duty_high | 48.5 to 51.5 % | not built | duty | pending |
| jitter | at most 2.0 ps rms at slow | 1.06 ps (450 MHz), 1.09 ps (600 MHz) | jitter, estimate from device noise, schematic | met |
| jitter_stretch | at most 1.5 ps rms | 1.06 / 1.09 ps | jitter, estimate from device noise | met (stretch) |
| cold_lock | at most 5 µs at 450 MHz | 2.93 / 2.93 / 2.93 µs | model, fitted to the corner's block benches | met |
| relock | at most 2 µs after 40 °C | 1.70 / 1.69 / 1.69 µs | model, fitted to the corner's block benches | met |
| model_agreement | within 20 % | not built | loop | pending |
| dither | at most 3 ps peak to peak (stretch) | 3.2 ps (600 MHz) and 8.4 ps (450 MHz) at typical | loop, schematic | missed (stretch) |
| monitor_duty, monitor_duty_mismatch | within 1.0 pp | not built | monitor | pending |
| power | at most 15 mW at 600 MHz | 14.08 mW (analog 11.2 mW, controller estimate 2.8 mW) | power, schematic plus a synthesis estimate for the controller | met |
| logic_bench | 0 failures | 0 of 150 checks failed | logic, Icarus around a behavioural model | met |
| logic_reset | 0 unknown outputs | 0 | reset, Icarus | met |
| logic_routed | 0 violations | 0 | flow, OpenROAD | met |
| logic_setup_slack, logic_hold_slack | at least 0 ns, slow and fast, 5 % derate | setup +0.326 ns (slow), hold +0.063 ns (fast), 3726 cells | flow, OpenROAD | met |
| clock_restart_pulse (own) | at least 3.0 ns | 3.29 ns at typical (added after the run) | div4, schematic | met at typical |

Every unmet row, and every block, bench and fault not built yet, is listed with its reason in `signoff/pending`. The design notes (`doc/design_notes.md`) keep each design failure met on the way, the design review table (`doc/design_review.rst`) keeps the review's findings with their covering tests, and `doc/corner_crossings.md` gives the block benches at the corner crossings. The line's tuning curves, the typical lock transient, the jitter estimate by source and the controller's routed layout are in `doc/plots/`, each titled with the run that made it. They come from bench runs made while the blocks were designed, before the last change to the output and sense buffers, and CI does not remake them.

## Commands

The main job sets up, builds the Verilated controller and runs the closed transistor loop at the typical corner, 600 MHz, then plots its lock transient into `build/`:

    make setup loop

`make loop FIN=450` runs it at 450 MHz, and `make behavioural-loop` runs the same controller around Verilog-A ramp-and-threshold stages fitted to the line bench's code table.

The tests, as CI runs them (build, unit tests, the pending list and the whole sign-off):

    make setup test

`make setup` installs the pinned Python packages. The machine must also carry ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` command, which judges the benches, the loop model, the logic and the flow against the locked limits in `signoff/touqgen.limits.toml`. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, with the reason for each size |
| benches/ | ngspice block benches and the command benches `line`, `loop` and `model` |
| rtl/ | the controller in SystemVerilog |
| cosim/ | the wrapper that runs the Verilated controller inside ngspice through d_cosim |
| models/ | Verilog-A ramp-and-threshold stages for the behavioural loop |
| touqgen/ | Python: ngspice runner, measurements, loop model |
| flow/ | the controller through the kit's stock OpenROAD flow |
| tests/ | pytest and the logic's own benches |
| doc/ | design review, design notes, registers, plots |
