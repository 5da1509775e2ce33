# Corner crossings of the block benches

The locked corners pair slow devices with heat, low supply and heavy passives, and fast devices with cold, high supply and light passives. A block can still fail where these pairings are crossed. Before the corners count as closed, we ran the shortest bench of every block once at each crossing that the specification's ranges allow (supply 1.2 V ± 5 %, temperature -40 to 125 °C). These runs are made by hand, outside CI, on the schematics. They were made before the code drivers went into the line and before the duty detector's comparator and bias changed. The drivers move the line's figures at typical, slow and fast by under 0.6 %, and neither the line nor the detector has been rerun at the crossings since.

## Crossings

| Crossing | Devices | Supply | Temperature | rsil, cap_cmim | Configuration and corner |
|---|---|---|---|---|---|
| ss cold | ss | 1.14 V | -40 °C | wcs | `signoff/touqgen.toml`, `--corner slow --at vdd=1.14 --at temp=-40` |
| ff hot, low supply | ff | 1.14 V | 125 °C | bcs | `signoff/touqgen.toml`, `--corner fast --at vdd=1.14 --at temp=125` |
| ss, bcs passives | ss | 1.14 V | 125 °C | bcs | `benches/crossings.toml`, `--corner slow_bcs` |
| ff, wcs passives | ff | 1.26 V | -40 °C | wcs | `benches/crossings.toml`, `--corner fast_wcs` |

The supply and temperature crossings start from the locked `slow` and `fast` corners and move only supply and temperature, so their passives stay those of the corner. `--at` cannot cross the passives, so `benches/crossings.toml` is a standalone configuration of kind models. It holds the two passive crossings as its own corners and the same cells and block benches as `signoff/touqgen.toml`, and it has no rows. It lives with the benches, not in `signoff/`, because it is a tool for these runs and not a configuration that CI signs off. Each passive crossing keeps the supply and temperature of the device corner that it crosses.

## What was run

Every block bench ran once at each crossing and at typ, and once at the locked slow and fast corners for reference, all through `signoff sim` on the schematics of this tree. The benches are `delay_stage`, `buffers`, `rx_dcc`, `averager`, `comparator`, `bbpd`, `tap_sampler`, `div4` and `loss_detector`. The ss cold runs took all nine benches in one call, and the others took one bench a call:

    signoff sim signoff/touqgen.toml BENCHES --corner slow --at vdd=1.14 --at temp=-40 -j 2 --out build/signoff/crossings.slow_cold
    signoff sim signoff/touqgen.toml BENCH --corner fast --at vdd=1.14 --at temp=125 -j 1 --out build/signoff/crossings.fast_hot_low.BENCH
    signoff sim benches/crossings.toml BENCH --corner slow_bcs,fast_wcs -j 1 --out build/signoff/crossings.passive.BENCH
    signoff sim signoff/touqgen.toml BENCH --corner typ -j 1 --out build/signoff/crossings.typ.BENCH
    signoff sim signoff/touqgen.toml BENCH --corner slow -j 1 --out build/signoff/crossings.slow.BENCH
    signoff sim signoff/touqgen.toml BENCH --corner fast -j 1 --out build/signoff/crossings.fast.BENCH

At most two ngspice processes ran at a time. The receiver, the output and sense buffers and the comparator bench changed while these runs were made, so the runs that use them were repeated on the final netlists (at ss cold one bench a call, into `build/signoff/crossings.slow_cold_rerun.BENCH`), and every column of that set came from the same circuits and decks. The fast-corner column of `rx_dcc` is a run of the same bench and netlist at `--corner fast` made outside this set.

The delay stage was then resized for the top level's tap loads (channel length 0.28 µm, and a mid-node dummy that copies the input devices of the cells on a tap). The `delay_stage` and `buffers` benches were run again at every column on the new circuits, the stage bench with its driver's output loaded as a tap and both with the averager as the sense buffer's load. The command bench `line`, which loads its taps from the top level's own netlist, ran at every column too:

    signoff sim signoff/touqgen.toml line --corner typ --out build/work/line/tree_line_typ
    signoff sim signoff/touqgen.toml line --corner slow --at vdd=1.14 --at temp=-40 --out build/work/line/cross_ss_cold
    signoff sim signoff/touqgen.toml line --corner fast --at vdd=1.14 --at temp=125 --out build/work/line/tree_cross_ff_hot
    signoff sim benches/crossings.toml line --corner slow_bcs --out build/work/line/cross_ss_bcs
    signoff sim benches/crossings.toml line --corner fast_wcs --out build/work/line/tree_cross_ff_wcs

with the slow and fast corners run as typ. These runs used the circuits of commit 51f5b99, or for ss cold and ss with bcs passives the same circuits a commit earlier. The receiver bench was repeated at the fast corner only, because its load (the stage input) became lighter. It gave the same range as before (+195.2 and -181.0 ps), and its other columns below come from the earlier stage. The other command benches (`loop`, `model`, `jitter`, `spacing`, `power`, `flow`) were not run at the crossings, so the line's drift and the spacing there are not covered by this note.

The CPU time of each ngspice run (its own analysis time, in seconds, one thread) was:

| Bench | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|
| delay_stage | 51 | 70 | 70 | 70 | 58 | 64 | 57 |
| buffers | 2 | 3 | 4 | 2 | 3 | 3 | 2 |
| line | 286 | 289 | 336 | 318 | 258 | 333 | 229 |
| rx_dcc | 452 | 485 | 479 | 490 | 452 | 454 | 479 |
| averager | 35 | 41 | 44 | 42 | 40 | 40 | 37 |
| comparator | 58 | 62 | 58 | 58 | 61 | 68 | 62 |
| bbpd | 79 | 88 | 74 | 91 | 87 | 97 | 82 |
| tap_sampler | 151 | 337 | 140 | 142 | 166 | 136 | 145 |
| div4 | 123 | 302 | 148 | 131 | 133 | 135 | 136 |
| loss_detector | 6 | 7 | 8 | 7 | 7 | 7 | 6 |

The first set of block runs at typ and the four crossings took 89 CPU minutes in all, 39 of them in the receiver's bench. The `line` times are the CPU time of the bench's own ngspice runs (its code sweep and its 600 MHz duty run) on a machine shared with other runs, which makes them upper figures.

## Results

Each table gives the bench's figures at typ, at the four crossings and, for reference, at the locked slow and fast corners. A figure outside its budget is set in bold. Budgets are those of the touqgen architecture note (sections "Blocks and ports" and "Budgets"), which names a corner for some of them (stage delay at slow and fast, receiver range at fast and step at slow, averager ripple at fast). We hold every crossing to each budget, since a crossing is as much a corner of the specification's ranges as the locked ones. A bench with no rsil or cap_cmim in it sees nothing new at a passive crossing, so its passive-crossing columns repeat the slow and fast corners.

### Delay stage (`delay_stage`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| stage delay at (0, 0), ps | at most 384.6 | 264.4 | 294.8 | 296.1 | 377.7 | 194.1 | 377.9 | 194.0 |
| stage delay at (31, 255), ps | at least 602.4, at most 1458 | 915.4 | 1122.4 | 930.7 | 1246.2 | 695.1 | 1425.3 | 611.3 |
| fine step, ps | at most 0.25 at typ | 0.244 | 0.243 | 0.286 | 0.327 | 0.192 | 0.328 | 0.192 |
| coarse step 16 to 17, ps |  | 19.2 | 25.0 | 18.3 | 25.6 | 14.8 | 31.4 | 12.0 |
| fine range in coarse steps | at least 3 | 3.24 | **2.48** | 3.98 | 3.26 | 3.32 | **2.66** | 4.06 |
| overlap (15, 255) over (16, 0), ps | at least 0 | 44.6 | 38.7 | 56.2 | 60.0 | 35.3 | 54.4 | 37.9 |
| duty distortion, % | at most 0.3 | 0.041 | 0.066 | 0.084 | 0.031 | 0.030 | 0.031 | 0.029 |
| peak current a half, mA | at least 2 | 3.37 | 2.94 | 2.94 | 2.26 | 4.87 | 2.26 | 4.89 |

The delay budgets are a quarter of the line's: a quarter of 1/(650 MHz) at the bottom codes, and at the top codes a quarter of 1/(415 MHz), with a quarter of 3.5 periods at 600 MHz as the ceiling at slow. The stage bench loads its tap, and its driver's output, with one copy of a top-level tap's load, so these figures agree with the line bench below to a few ps.

The fine range in coarse steps is the one figure that a crossing makes worse than the locked corners. The coarse step follows the cap_cmim corner and the drive, while the switched MOS capacitance of the fine bank grows with temperature, so the ratio is smallest where heavy passives meet cold. At ss cold the fine range is about 62 ps against a coarse step of 25.0 ps, 2.48 coarse steps against at least 3 (2.66 at slow). The coarse codes still overlap there, (15, 255) being 39 ps above (16, 0), so the line can still be set to every delay in its range. What shrinks is the drift that a relock absorbs (one coarse step plus half the fine range is 2.24 coarse steps instead of 2.33 at slow), and carries in lock come more often.

Both ff crossings are slower than the fast corner at the top codes (930.7 ps and 695.1 ps against 611.3 ps). The bottom codes stay under 384.6 ps at every crossing. The closest is ss with bcs passives at 377.7 ps, as close as the slow corner (377.9 ps), because the bottom code switches no coarse capacitor in. The peak current is lowest there too (2.26 mA, as at slow).

### Line (`line`)

The line bench sweeps every coarse code at fine codes 0 and 255 with the taps loaded from the top level's own netlist (output and sense buffers with their 40 fF and averagers, gate-only copies of the detector, sampler and divider inputs, and the top level's tap dummies). It then runs the line for twelve periods at 600 MHz at the code nearest one period and reads each tap's duty. Delays are from tap 0 to tap 4.

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| highest frequency (bottom codes), MHz | at least 650 | 945.1 | 847.0 | 846.0 | 662.3 | 1285.8 | 662.0 | 1286.8 |
| lowest frequency (top codes), MHz | at most 415 | 273.0 | 222.6 | 268.6 | 200.6 | 359.4 | 175.4 | 408.7 |
| line delay at (0, 0), ps |  | 1058.0 | 1180.7 | 1182.1 | 1509.9 | 777.7 | 1510.7 | 777.2 |
| line delay at (31, 255), periods of 600 MHz | under 3.5 at slow | 2.198 | 2.695 | 2.234 | 2.992 | 1.669 | 3.422 | 1.468 |
| fine step on the line at coarse 16, ps | at most 1.0 at typ | 0.977 | 0.971 | 1.145 | 1.309 | 0.769 | 1.311 | 0.767 |
| mean coarse step on the line, ps |  | 76.0 | 98.8 | 72.6 | 101.4 | 58.3 | 124.5 | 47.6 |
| smallest fine range in coarse steps | at least 3 | 3.23 | **2.47** | 3.96 | 3.25 | 3.30 | **2.65** | 4.04 |
| smallest coarse overlap, ps | at least 0 | 171.8 | 147.1 | 217.9 | 230.8 | 136.4 | 207.9 | 147.1 |
| largest stage duty distortion, % | at most 0.3 | 0.019 | 0.064 | 0.073 | 0.018 | 0.006 | 0.018 | 0.005 |
| code of the duty run | | (6, 159) | (4, 98) | (5, 108) | (0, 120) | (14, 100) | (0, 120) | (17, 112) |

The range margins hold at every crossing. The bottom codes are slowest with ss devices, where the passive corner hardly matters because no coarse capacitor is switched in (662.0 MHz at slow, 662.3 MHz with bcs passives). The top codes are fastest at the fast corner itself (408.7 MHz), because every crossing of it brings either a lower supply, heat or heavier passives. The top code at slow is 3.42 periods of 600 MHz, and no crossing comes closer to 3.5. The 600 MHz lock code at slow and at ss with bcs passives is (0, 120), near mid-range of the fine code.

The stage duty distortion stays below 0.08 % everywhere, largest at ss cold and ff hot (0.064 % and 0.073 %). The fine range misses its budget at ss cold and at slow, as in the stage bench.

### Output and sense buffers (`buffers`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| output buffer delay, ps |  | 100.4 | 131.0 | 100.4 | 147.9 | 70.7 | 152.4 | 68.9 |
| output edge 20 to 80 %, ps |  | 30.4 | 33.1 | 33.2 | 44.3 | 21.8 | 45.1 | 21.4 |
| delay of 1 fF stray load, ps | under 0.5 | 0.321 | 0.366 | 0.326 | 0.475 | 0.222 | 0.482 | 0.225 |
| sense buffer delay, ps |  | 105.3 | 136.4 | 105.4 | 154.6 | 74.3 | 159.7 | 72.2 |
| output less sense duty skew, ps |  | -2.07 | -3.62 | -1.68 | -4.27 | -1.06 | -4.12 | -1.01 |
| same as duty at 600 MHz, % |  | -0.124 | -0.217 | -0.101 | -0.256 | -0.064 | -0.247 | -0.061 |
| output buffer power, uW |  | 108.3 | 90.6 | 116.1 | 96.2 | 125.8 | 97.0 | 124.7 |
| sense buffer power, uW |  | 142.6 | 126.8 | 137.3 | 120.2 | 169.7 | 113.5 | 183.5 |

The bench drives the buffers from a delay stage at coarse code 8, so its tap edge follows the cap_cmim corner too. The stray-load cost is highest with ss devices and bcs passives, 0.475 ps for 1 fF against 0.5 ps, a little under the slow corner's 0.482 ps.

The sense buffer now drives an averager, as in the top level, where the first runs gave it a 30 fF estimate. Its 10 kΩ rsil input draws more power from the sense buffer (143 µW at typ against 87 µW) and moves the sense buffer's duty shift away from the output buffer's. The output and sense buffers now differ by 1.0 to 4.3 ps, 0.06 to 0.26 % at 600 MHz, where the 30 fF estimate gave at most 0.63 ps. The sense buffer was trimmed against 30 fF. The duty loop centres the sense output, so the clock outputs sit higher than 50 % by this amount (0.12 % at typ, 0.26 % with ss devices and bcs passives) unless the trim is redone on the averager load.

### Receiver (`rx_dcc`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| output duty at code 0, % |  | 49.76 | 52.11 | 48.49 | 50.06 | 49.57 | 49.96 | 49.64 |
| edge shift at pu 127, ps | at least 180 | 279.4 | 305.8 | 314.4 | 402.5 | 199.7 | 407.3 | 195.3 |
| edge shift at pd 127, ps | at most -180 | -254.4 | -283.2 | -286.1 | -406.6 | -185.2 | -416.1 | -181.0 |
| largest step, ps | at most 4 | 2.60 | 3.07 | 2.87 | 3.81 | 1.87 | 3.92 | 1.82 |
| smallest step in the code's direction, ps | above 0 | 1.88 | 1.94 | 2.08 | 2.87 | 1.39 | 3.01 | 1.38 |
| receiver power, mW | at most 1.0 at typ | 0.528 | 0.446 | 0.511 | 0.442 | 0.637 | 0.442 | 0.637 |

The range and step budgets hold at every crossing, and no crossing is worse than the locked corners. With ff devices and wcs passives the shift at code 127 is +199.7 and -185.2 ps, a little more than the fast corner's +195.3 and -181.0 ps. With ss devices and bcs passives the largest step is 3.81 ps, under the slow corner's 3.92 ps and the budget of 4 ps. At ss cold the output duty at code 0 is 52.1 %, well inside the correction range. The power figure is budgeted at typ only and is given for the others as measured.

### Averager (`averager`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| ripple at 450 MHz, mV pp | at most 2 | 0.168 | 0.163 | 0.148 | 0.148 | 0.180 | 0.043 | 0.696 |
| output step for 50 to 55 % duty, mV |  | 60.3 | 57.5 | 57.2 | 57.4 | 63.2 | 57.3 | 63.1 |
| slowest time constant, ns |  | 37.4 | 37.3 | 38.3 | 38.5 | 37.0 | 61.1 | 23.3 |
| settling to 1 %, ns |  | 180 | 179 | 184 | 185 | 178 | 294 | 112 |

The ripple stays under 0.2 mV at every crossing, far below 2 mV. The time constant moves by less than 4 % from typ at the crossings, while the locked corners spread it from 23 ns (fast) to 61 ns (slow). At these crossings the heavy passives come with cold and the light ones with heat, and the runs show their effects nearly cancelling. The duty search's waits are set at the slow corner, so no crossing needs a longer wait.

### Comparator (`comparator`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| decisions at +0.5 and -0.5 mV, chop 0 and 1 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 | 1 1 0 0 |
| offset, chop 0, mV |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| offset, chop 1, mV |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| chopped offset, mV |  | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

The comparator decides both signs of a 0.5 mV input correctly in both chop states at every crossing. These runs carry no mismatch, so the offset lies within the bench's grid step (0.10 mV) everywhere. The bench's sources are plain resistors and capacitors, so the passive crossings change nothing for it.

### Phase detector (`bbpd`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| offset, ps | within 1 | 0.025 | -0.025 | 0.025 | -0.525 | 0.025 | -0.525 | 0.025 |
| up = 1 of 8 at -5 to -1.5 ps | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| up = 1 of 8 at +1.5 to +5 ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| resolve time at 5 ps skew, ps |  | 210 | 274 | 293 | 360 | 137 | 360 | 137 |
| resolve time, fb late by 0.05 ps, ps |  | 548 | 700 | 600 | 625 | 362 | 625 | 362 |
| resolve time, fb early by 0.05 ps, ps |  | 548 | 828 | 600 | 651 | 362 | 651 | 362 |

The offset stays within ±0.525 ps, and every decision 1.5 ps or more from zero skew is right. The bench has no passives, so its passive-crossing columns repeat the slow and fast corners, and ss cold is the crossing to watch. There the latch needs 700 to 828 ps to resolve at 0.05 ps of skew, against 548 ps at typ. The retiming edge (tap2) comes half a period after ref, 833 ps at 600 MHz. A decision that close to zero skew carries no information either way, but the retiming flop can then sample a latch still in transition, and its own resolution is not covered by this bench.

### Tap sampler (`tap_sampler`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| line of 0.52 T | short | 000/111/1 short | 000/111/1 short | 000/111/1 short | 000/111/1 short | 000/111/1 short | 000/111/1 short | 000/111/1 short |
| line of 1.02 T | in range | 011/100/1 in range | 011/100/1 in range | 011/100/1 in range | 011/100/1 in range | 011/100/1 in range | 011/100/1 in range | 011/100/1 in range |
| line of 1.48 T | long | 010/101/1 long | 011/101/1 long | 010/101/1 long | 011/101/1 long | 010/101/1 long | 011/101/1 long | 010/101/1 long |
| taps 2 to 4 stopped | long | 011/111/0 long | 011/111/0 long | 011/111/0 long | 011/111/0 long | 011/111/0 long | 011/111/0 long | 011/111/0 long |

The entries give r1r2r3, f1f2f3 and `active`, then the controller's verdict. Every crossing decodes the short, in-range, long and stopped lines correctly. At ss cold and at the slow corner the long line reads 011/101 where typ reads 010/101, and both are long.

### Divider (`div4`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| clk_ctl frequency, MHz | 150 | 150.00 | 150.00 | 150.00 | 150.00 | 150.00 | 150.00 | 150.00 |
| clk_ctl high time, ns |  | 3.296 | 3.287 | 3.305 | 3.282 | 3.306 | 3.282 | 3.306 |
| clk_ctl in standby, V | low | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| first clk_ctl edge after release, ns |  | 3.92 | 4.17 | 3.85 | 4.15 | 3.76 | 4.16 | 3.76 |
| first high pulse after release, ns |  | 3.290 | 3.249 | 3.301 | 3.264 | 3.302 | 3.263 | 3.302 |
| shortest high pulse in the races, ns |  | 3.290 | 3.281 | 3.300 | 3.273 | 3.303 | 3.273 | 3.303 |
| reset hold-off, ns | above 4.44 | 10.68 | 12.50 | 12.11 | 17.51 | 7.57 | 17.51 | 6.52 |

The divider gives 150 MHz from 600 MHz and restarts with full pulses at every crossing. The shortest high pulse in the races is within 10 ps of the steady high time everywhere, and the first pulse after release within 40 ps. In standby `clk_ctl` is held at 0 V. The reset hold-off runs from 7.6 ns (ff, wcs passives) to 17.5 ns (ss, bcs passives), all longer than a `clk_ctl` high phase at 450 MHz (4.44 ns).

### Loss detector (`loss_detector`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| timeout, clock stopped low, ns | 20 to 60 | 34.3 | 35.1 | 42.0 | 55.6 | 23.1 | 55.6 | 23.1 |
| timeout, clock stopped high, ns | 20 to 60 | 34.4 | 35.4 | 43.8 | 57.4 | 23.1 | 57.4 | 23.1 |
| idle release after the first edge, ps |  | 300 | 421 | 278 | 409 | 228 | 409 | 228 |
| same, clock returning from high, ps |  | 297 | 416 | 272 | 389 | 225 | 389 | 225 |
| lost set by the first loss | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lost kept through a clear while idle | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lost kept after the clock returns | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lost after clear | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lost set by the second loss | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The timeout runs from 23.1 ns to 57.4 ns over the crossings, inside 20 to 60 ns, and `idle` releases within 0.43 ns of the first edge. The timer capacitor is a MOS gate, so the block has no passives and both ends are the fast and slow corners' own figures. `lost` sets, holds through a clear while idle, clears and sets again as it must in every run.

## Misses

- `delay_stage` and `line` at ss cold: fine range 2.48 coarse steps in the stage bench and 2.47 on the line, against at least 3 (coarse step 25.0 ps a stage, fine range about 62 ps). The block still works, because the coarse codes overlap by 39 ps a stage, but relock absorbs less drift there. The slow corner itself misses too (2.66 and 2.65). The fine step at typical (at most 0.25 ps a stage) and the top code at fast (at most 415 MHz) bound the fine and coarse banks from both sides, so the fine range at slow cannot pass about 2.8 coarse steps with this bank structure.

No other block stops working or misses a budget at a crossing.

## Thin margins

One thin margin is new at a crossing:

- `bbpd` at ss cold: 828 ps to resolve at 0.05 ps skew, against a retiming edge 833 ps after ref (651 ps at slow).

The others are as thin at a locked corner:

- `line`, ss with bcs passives: 662.3 MHz at the bottom codes against 650 MHz (662.0 MHz at slow), and 377.7 ps a stage in the stage bench against 384.6 ps.
- `line` at fast: 408.7 MHz at the top codes against 415 MHz. No crossing comes closer.
- `line` at slow: top code at 3.42 periods of 600 MHz against 3.5.
- `buffers`, ss with bcs passives: 0.475 ps for 1 fF of stray load against 0.5 ps (0.482 ps at slow).
- `rx_dcc`: -185.2 ps of shift with ff devices and wcs passives against -180 ps (-181.0 ps at fast), and a largest step of 3.81 ps with ss devices and bcs passives against 4 ps (3.92 ps at slow).
- `loss_detector`: timeouts of 23.1 ns and 57.4 ns against 20 and 60 ns, the fast and slow corners' own figures.
