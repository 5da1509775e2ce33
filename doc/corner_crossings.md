# Corner crossings of the block benches

The locked corners pair slow devices with heat, low supply and heavy passives, and fast devices with cold, high supply and light passives. A block can still fail where these pairings are crossed. Before the corners count as closed, we ran the shortest bench of every block once at each crossing that the specification's ranges allow (supply 1.2 V ± 5 %, temperature -40 to 125 °C). These runs are made by hand, outside CI, on the schematics.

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

At most two ngspice processes ran at a time. The receiver, the output and sense buffers and the comparator bench changed while these runs were made, so the runs that use them were repeated on the final netlists (at ss cold one bench a call, into `build/signoff/crossings.slow_cold_rerun.BENCH`), and every column below comes from the same circuits and decks. The fast-corner column of `rx_dcc` is a run of the same bench and netlist at `--corner fast` made outside this set. The command benches (`line`, `loop`, `model`, `jitter`, `spacing`, `power`, `flow`) were not run at the crossings, so the line's range, drift and spacing there are not covered by this note.

The CPU time of each ngspice run (its own analysis time, in seconds, one thread) was:

| Bench | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|
| delay_stage | 45 | 46 | 44 | 45 | 44 | 47 | 44 |
| buffers | 4 | 4 | 4 | 3 | 4 | 4 | 4 |
| rx_dcc | 452 | 485 | 479 | 490 | 452 | 454 | 479 |
| averager | 35 | 41 | 44 | 42 | 40 | 40 | 37 |
| comparator | 58 | 62 | 58 | 58 | 61 | 68 | 62 |
| bbpd | 79 | 88 | 74 | 91 | 87 | 97 | 82 |
| tap_sampler | 151 | 337 | 140 | 142 | 166 | 136 | 145 |
| div4 | 123 | 302 | 148 | 131 | 133 | 135 | 136 |
| loss_detector | 6 | 7 | 8 | 7 | 7 | 7 | 6 |

The typ run and the four crossings took 89 CPU minutes in all, 39 of them in the receiver's bench.

## Results

Each table gives the bench's figures at typ, at the four crossings and, for reference, at the locked slow and fast corners. A figure outside its budget is set in bold. Budgets are those of the touqgen architecture note (sections "Blocks and ports" and "Budgets"), which names a corner for some of them (stage delay at slow and fast, receiver range at fast and step at slow, averager ripple at fast). We hold every crossing to each budget, since a crossing is as much a corner of the specification's ranges as the locked ones. A bench with no rsil or cap_cmim in it sees nothing new at a passive crossing, so its passive-crossing columns repeat the slow and fast corners.

### Delay stage (`delay_stage`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| stage delay at (0, 0), ps | at most 370 | 255.3 | 274.8 | 294.9 | 367.8 | 187.1 | 368.0 | 187.0 |
| stage delay at (31, 255), ps | at least 620 | 906.4 | 1078.0 | 947.5 | 1245.1 | 686.0 | 1426.3 | **602.4** |
| fine step, ps | at most 0.25 at typ | 0.239 | 0.232 | 0.287 | 0.323 | 0.187 | 0.324 | 0.187 |
| coarse step 16 to 17, ps |  | 19.2 | 24.3 | 18.9 | 25.9 | 14.7 | 31.8 | 12.0 |
| fine range in coarse steps | at least 3 | 3.17 | **2.43** | 3.87 | 3.18 | 3.25 | **2.60** | 3.97 |
| overlap (15, 255) over (16, 0), ps | at least 0 | 43.1 | 36.3 | 55.7 | 58.4 | 34.0 | 52.7 | 36.6 |
| duty distortion, % | at most 0.3 | 0.034 | 0.109 | 0.081 | 0.091 | 0.008 | 0.091 | 0.009 |
| peak current a half, mA | at least 2 | 3.29 | 2.94 | 2.82 | 2.20 | 4.77 | 2.20 | 4.78 |

The fine range in coarse steps is the one figure that a crossing makes worse than the locked corners. The coarse step follows the cap_cmim corner and the drive, while the switched MOS capacitance of the fine bank grows with temperature, so the ratio is smallest where heavy passives meet cold. At ss cold the fine range is about 59 ps against a coarse step of 24.3 ps, 2.43 coarse steps against at least 3 (2.60 at slow). The coarse codes still overlap there, (15, 255) being 36 ps above (16, 0), so the line can still be set to every delay in its range. What shrinks is the drift that a relock absorbs (one coarse step plus half the fine range is 2.2 coarse steps instead of 2.5), and carries in lock come more often.

Both ff crossings are slower than the fast corner at the top codes (948 ps and 686 ps), so they meet the 620 ps that the fast corner itself misses. The bottom codes stay under 370 ps at every crossing. The closest is ss with bcs passives at 367.8 ps, as close as the slow corner (368.0 ps), because the bottom code switches no coarse capacitor in. The peak current is lowest there too (2.20 mA, as at slow).

### Output and sense buffers (`buffers`)

| Figure | Budget | typ | ss cold | ff hot, low supply | ss, bcs passives | ff, wcs passives | slow | fast |
|---|---|---|---|---|---|---|---|---|
| output buffer delay, ps |  | 100.2 | 129.3 | 101.3 | 148.2 | 70.4 | 152.7 | 68.6 |
| output edge 20 to 80 %, ps |  | 30.7 | 33.3 | 33.7 | 44.8 | 22.0 | 45.7 | 21.6 |
| delay of 1 fF stray load, ps | under 0.5 | 0.322 | 0.368 | 0.328 | 0.478 | 0.227 | 0.485 | 0.223 |
| sense buffer delay, ps |  | 104.6 | 134.9 | 105.7 | 154.7 | 73.5 | 159.4 | 71.7 |
| output less sense duty skew, ps |  | -0.08 | -0.36 | 0.15 | -0.48 | 0.06 | -0.63 | 0.12 |
| same as duty at 600 MHz, % |  | -0.005 | -0.021 | 0.009 | -0.029 | 0.004 | -0.038 | 0.007 |
| output buffer power, uW |  | 107.7 | 90.7 | 115.8 | 96.4 | 125.8 | 97.2 | 124.6 |
| sense buffer power, uW |  | 87.0 | 74.0 | 93.2 | 78.1 | 101.6 | 78.6 | 100.8 |

The bench drives the buffers from a delay stage at coarse code 8, so its tap edge follows the cap_cmim corner too. The stray-load cost is highest with ss devices and bcs passives, 0.478 ps for 1 fF against 0.5 ps, a little under the slow corner's 0.485 ps. The output and sense buffers shift the duty alike within 0.48 ps at every crossing, which is 0.03 % at 600 MHz.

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

- `delay_stage` at ss cold: fine range 2.43 coarse steps against at least 3 (coarse step 24.3 ps, fine range about 59 ps). The block still works, because the coarse codes overlap by 36 ps, but relock absorbs less drift there. The fix belongs in the line, with a fine bank that is larger against the coarse LSB or that loses less capacitance at cold. No circuit was changed for this note.

No other block stops working or misses a budget at a crossing. The locked corners' own misses (fine range 2.60 at slow, top-code stage delay 602.4 ps at fast) show in the reference columns and are not crossing results.

## Thin margins

One thin margin is new at a crossing:

- `bbpd` at ss cold: 828 ps to resolve at 0.05 ps skew, against a retiming edge 833 ps after ref (651 ps at slow).

The others are as thin at a locked corner:

- `delay_stage`, ss with bcs passives: 367.8 ps at the bottom codes against 370 ps (368.0 ps at slow).
- `buffers`, ss with bcs passives: 0.478 ps for 1 fF of stray load against 0.5 ps (0.485 ps at slow).
- `rx_dcc`: -185.2 ps of shift with ff devices and wcs passives against -180 ps (-181.0 ps at fast), and a largest step of 3.81 ps with ss devices and bcs passives against 4 ps (3.92 ps at slow).
- `loss_detector`: timeouts of 23.1 ns and 57.4 ns against 20 and 60 ns, the fast and slow corners' own figures.
