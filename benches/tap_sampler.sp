tap_sampler range bits at 600 MHz for a short, an in-range, a long and a dead line

.option method=trap

* TAP DRIVER
* Two kit inverters and a tap-like load give every tap an edge of about 200 ps (10 to
* 90%) at typical. clk_ctl comes from the divider's strong buffer and gets 15 fF.
.subckt tap_driver in out vdd vss cl=60f
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u
Xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
Ctap out vss {cl}
.ends tap_driver

* CONTROLLER INPUT
.subckt ctl_input in vdd vss
Xn in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp in_b in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
.ends ctl_input

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* tap0 at 600 MHz, 50% duty. clk_ctl is tap0 / 4, late by a divider delay of 250 ps.
* Line delays sit 2% off round fractions of the period, so that no two source corners
* coincide.
Vtap0 tap0_src 0 PULSE(0 {vdd} 1.0n 0.04n 0.04n 0.79333n 1.66667n)
Vctl ctl_src 0 PULSE(0 {vdd} 1.25000n 0.04n 0.04n 3.29333n 6.66667n)
Xdrv_tap0 tap0_src tap0 vdd vss tap_driver
Xdrv_ctl ctl_src clk_ctl vdd vss tap_driver cl=15f

* SHORT LINE, DELAY 0.52 T
Vshort_tap1 short_src1 0 PULSE(0 {vdd} 1.21667n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_short1 short_src1 short_tap1 vdd vss tap_driver
Vshort_tap2 short_src2 0 PULSE(0 {vdd} 1.43333n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_short2 short_src2 short_tap2 vdd vss tap_driver
Vshort_tap3 short_src3 0 PULSE(0 {vdd} 1.65000n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_short3 short_src3 short_tap3 vdd vss tap_driver
Vshort_tap4 short_src4 0 PULSE(0 {vdd} 1.86667n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_short4 short_src4 short_tap4 vdd vss tap_driver
Xdut_short tap0 short_tap1 short_tap2 short_tap3 short_tap4 clk_ctl short_rise_0 short_rise_1 short_rise_2 short_fall_0 short_fall_1 short_fall_2 short_active vdd vss tap_sampler
Xload_short_rise_0 short_rise_0 vdd vss ctl_input
Xload_short_rise_1 short_rise_1 vdd vss ctl_input
Xload_short_rise_2 short_rise_2 vdd vss ctl_input
Xload_short_fall_0 short_fall_0 vdd vss ctl_input
Xload_short_fall_1 short_fall_1 vdd vss ctl_input
Xload_short_fall_2 short_fall_2 vdd vss ctl_input
Xload_short_active short_active vdd vss ctl_input

* IN-RANGE LINE, DELAY 1.02 T
Vinrange_tap1 inrange_src1 0 PULSE(0 {vdd} 1.42500n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_inrange1 inrange_src1 inrange_tap1 vdd vss tap_driver
Vinrange_tap2 inrange_src2 0 PULSE(0 {vdd} 1.85000n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_inrange2 inrange_src2 inrange_tap2 vdd vss tap_driver
Vinrange_tap3 inrange_src3 0 PULSE(0 {vdd} 2.27500n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_inrange3 inrange_src3 inrange_tap3 vdd vss tap_driver
Vinrange_tap4 inrange_src4 0 PULSE(0 {vdd} 2.70000n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_inrange4 inrange_src4 inrange_tap4 vdd vss tap_driver
Xdut_inrange tap0 inrange_tap1 inrange_tap2 inrange_tap3 inrange_tap4 clk_ctl inrange_rise_0 inrange_rise_1 inrange_rise_2 inrange_fall_0 inrange_fall_1 inrange_fall_2 inrange_active vdd vss tap_sampler
Xload_inrange_rise_0 inrange_rise_0 vdd vss ctl_input
Xload_inrange_rise_1 inrange_rise_1 vdd vss ctl_input
Xload_inrange_rise_2 inrange_rise_2 vdd vss ctl_input
Xload_inrange_fall_0 inrange_fall_0 vdd vss ctl_input
Xload_inrange_fall_1 inrange_fall_1 vdd vss ctl_input
Xload_inrange_fall_2 inrange_fall_2 vdd vss ctl_input
Xload_inrange_active inrange_active vdd vss ctl_input

* LONG LINE, DELAY 1.48 T
Vlong_tap1 long_src1 0 PULSE(0 {vdd} 1.61667n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_long1 long_src1 long_tap1 vdd vss tap_driver
Vlong_tap2 long_src2 0 PULSE(0 {vdd} 2.23333n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_long2 long_src2 long_tap2 vdd vss tap_driver
Vlong_tap3 long_src3 0 PULSE(0 {vdd} 2.85000n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_long3 long_src3 long_tap3 vdd vss tap_driver
Vlong_tap4 long_src4 0 PULSE(0 {vdd} 3.46667n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_long4 long_src4 long_tap4 vdd vss tap_driver
Xdut_long tap0 long_tap1 long_tap2 long_tap3 long_tap4 clk_ctl long_rise_0 long_rise_1 long_rise_2 long_fall_0 long_fall_1 long_fall_2 long_active vdd vss tap_sampler
Xload_long_rise_0 long_rise_0 vdd vss ctl_input
Xload_long_rise_1 long_rise_1 vdd vss ctl_input
Xload_long_rise_2 long_rise_2 vdd vss ctl_input
Xload_long_fall_0 long_fall_0 vdd vss ctl_input
Xload_long_fall_1 long_fall_1 vdd vss ctl_input
Xload_long_fall_2 long_fall_2 vdd vss ctl_input
Xload_long_active long_active vdd vss ctl_input

* DEAD LINE
* tap1 runs, taps 2 to 4 have stopped high.
Vdead_tap1 dead_src1 0 PULSE(0 {vdd} 1.41667n 0.04n 0.04n 0.79333n 1.66667n)
Xdrv_dead1 dead_src1 dead_tap1 vdd vss tap_driver
Vdead_tap2 dead_src2 0 {vdd}
Xdrv_dead2 dead_src2 dead_tap2 vdd vss tap_driver
Vdead_tap3 dead_src3 0 {vdd}
Xdrv_dead3 dead_src3 dead_tap3 vdd vss tap_driver
Vdead_tap4 dead_src4 0 {vdd}
Xdrv_dead4 dead_src4 dead_tap4 vdd vss tap_driver
Xdut_dead tap0 dead_tap1 dead_tap2 dead_tap3 dead_tap4 clk_ctl dead_rise_0 dead_rise_1 dead_rise_2 dead_fall_0 dead_fall_1 dead_fall_2 dead_active vdd vss tap_sampler
Xload_dead_rise_0 dead_rise_0 vdd vss ctl_input
Xload_dead_rise_1 dead_rise_1 vdd vss ctl_input
Xload_dead_rise_2 dead_rise_2 vdd vss ctl_input
Xload_dead_fall_0 dead_fall_0 vdd vss ctl_input
Xload_dead_fall_1 dead_fall_1 vdd vss ctl_input
Xload_dead_fall_2 dead_fall_2 vdd vss ctl_input
Xload_dead_active dead_active vdd vss ctl_input

.tran 10p 19.533n 0 10p

* BITS
* Read as logic levels late in the last controller cycle.
.meas tran short_rise_0_v find v(short_rise_0) at=18.7500n
.meas tran short_rise_0 param='short_rise_0_v > vdd/2 ? 1 : 0'
.meas tran short_rise_1_v find v(short_rise_1) at=18.7500n
.meas tran short_rise_1 param='short_rise_1_v > vdd/2 ? 1 : 0'
.meas tran short_rise_2_v find v(short_rise_2) at=18.7500n
.meas tran short_rise_2 param='short_rise_2_v > vdd/2 ? 1 : 0'
.meas tran short_fall_0_v find v(short_fall_0) at=18.7500n
.meas tran short_fall_0 param='short_fall_0_v > vdd/2 ? 1 : 0'
.meas tran short_fall_1_v find v(short_fall_1) at=18.7500n
.meas tran short_fall_1 param='short_fall_1_v > vdd/2 ? 1 : 0'
.meas tran short_fall_2_v find v(short_fall_2) at=18.7500n
.meas tran short_fall_2 param='short_fall_2_v > vdd/2 ? 1 : 0'
.meas tran short_active_v find v(short_active) at=18.7500n
.meas tran short_active param='short_active_v > vdd/2 ? 1 : 0'
.meas tran inrange_rise_0_v find v(inrange_rise_0) at=18.7500n
.meas tran inrange_rise_0 param='inrange_rise_0_v > vdd/2 ? 1 : 0'
.meas tran inrange_rise_1_v find v(inrange_rise_1) at=18.7500n
.meas tran inrange_rise_1 param='inrange_rise_1_v > vdd/2 ? 1 : 0'
.meas tran inrange_rise_2_v find v(inrange_rise_2) at=18.7500n
.meas tran inrange_rise_2 param='inrange_rise_2_v > vdd/2 ? 1 : 0'
.meas tran inrange_fall_0_v find v(inrange_fall_0) at=18.7500n
.meas tran inrange_fall_0 param='inrange_fall_0_v > vdd/2 ? 1 : 0'
.meas tran inrange_fall_1_v find v(inrange_fall_1) at=18.7500n
.meas tran inrange_fall_1 param='inrange_fall_1_v > vdd/2 ? 1 : 0'
.meas tran inrange_fall_2_v find v(inrange_fall_2) at=18.7500n
.meas tran inrange_fall_2 param='inrange_fall_2_v > vdd/2 ? 1 : 0'
.meas tran inrange_active_v find v(inrange_active) at=18.7500n
.meas tran inrange_active param='inrange_active_v > vdd/2 ? 1 : 0'
.meas tran long_rise_0_v find v(long_rise_0) at=18.7500n
.meas tran long_rise_0 param='long_rise_0_v > vdd/2 ? 1 : 0'
.meas tran long_rise_1_v find v(long_rise_1) at=18.7500n
.meas tran long_rise_1 param='long_rise_1_v > vdd/2 ? 1 : 0'
.meas tran long_rise_2_v find v(long_rise_2) at=18.7500n
.meas tran long_rise_2 param='long_rise_2_v > vdd/2 ? 1 : 0'
.meas tran long_fall_0_v find v(long_fall_0) at=18.7500n
.meas tran long_fall_0 param='long_fall_0_v > vdd/2 ? 1 : 0'
.meas tran long_fall_1_v find v(long_fall_1) at=18.7500n
.meas tran long_fall_1 param='long_fall_1_v > vdd/2 ? 1 : 0'
.meas tran long_fall_2_v find v(long_fall_2) at=18.7500n
.meas tran long_fall_2 param='long_fall_2_v > vdd/2 ? 1 : 0'
.meas tran long_active_v find v(long_active) at=18.7500n
.meas tran long_active param='long_active_v > vdd/2 ? 1 : 0'
.meas tran dead_rise_0_v find v(dead_rise_0) at=18.7500n
.meas tran dead_rise_0 param='dead_rise_0_v > vdd/2 ? 1 : 0'
.meas tran dead_rise_1_v find v(dead_rise_1) at=18.7500n
.meas tran dead_rise_1 param='dead_rise_1_v > vdd/2 ? 1 : 0'
.meas tran dead_rise_2_v find v(dead_rise_2) at=18.7500n
.meas tran dead_rise_2 param='dead_rise_2_v > vdd/2 ? 1 : 0'
.meas tran dead_fall_0_v find v(dead_fall_0) at=18.7500n
.meas tran dead_fall_0 param='dead_fall_0_v > vdd/2 ? 1 : 0'
.meas tran dead_fall_1_v find v(dead_fall_1) at=18.7500n
.meas tran dead_fall_1 param='dead_fall_1_v > vdd/2 ? 1 : 0'
.meas tran dead_fall_2_v find v(dead_fall_2) at=18.7500n
.meas tran dead_fall_2 param='dead_fall_2_v > vdd/2 ? 1 : 0'
.meas tran dead_active_v find v(dead_active) at=18.7500n
.meas tran dead_active param='dead_active_v > vdd/2 ? 1 : 0'

.end
