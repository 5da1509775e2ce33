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

RESULTS_TABLE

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
