rx_dcc duty range and step at 600 MHz

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vss vss 0 0

* INPUT CLOCK
* 50 ohm source, 70 ps edges, 50% duty at the 50% points
Vclk clk_src 0 PULSE(0 {vdd} 0.1n 0.07n 0.07n 0.76333n 1.66667n)
Rsrc clk_src clk_in 50

* DUTY CODES
* Codes come in pairs one LSB apart, and the last cycle of each code is measured. A code after a
* jump is held 28 cycles, one after a carry 24 and one after a single LSB 12, well past the few
* input cycles in which the receiver settles after a code change.
* The code lists and the step measures are written by scripts/edge_lists.py from the
* parameters below (pu and pd give each code and its hold in cycles). To change them, edit
* the parameters and run python3 scripts/edge_lists.py benches/rx_dcc.sp.
* The rise counts of the high time measures follow the holds and must change with them.
* edge_lists: fin_mhz=600 edge_ps=100 bits=7 pu=0:28,1:12,15:28,16:24,31:28,32:24,63:28,64:24,126:28,127:12 pd=0:32,1:12,15:28,16:24,31:28,32:24,63:28,64:24,126:28,127:12
* begin edge_lists rx_dcc_codes
Vpu0 dcc_pu_0 0 PWL(
+ 0.0000n 0 46.6167n 0 46.7167n {vdd} 113.2833n {vdd} 113.3833n 0 153.2833n 0
+ 153.3833n {vdd} 199.9500n {vdd} 200.0500n 0 239.9500n 0 240.0500n {vdd} 286.6167n {vdd}
+ 286.7167n 0 373.2833n 0 373.3833n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpu1 dcc_pu_1 0 PWL(
+ 0.0000n 0 66.6167n 0 66.7167n {vdd} 113.2833n {vdd} 113.3833n 0 153.2833n 0
+ 153.3833n {vdd} 199.9500n {vdd} 200.0500n 0 239.9500n 0 240.0500n {vdd} 286.6167n {vdd}
+ 286.7167n 0 326.6167n 0 326.7167n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpu2 dcc_pu_2 0 PWL(
+ 0.0000n 0 66.6167n 0 66.7167n {vdd} 113.2833n {vdd} 113.3833n 0 153.2833n 0
+ 153.3833n {vdd} 199.9500n {vdd} 200.0500n 0 239.9500n 0 240.0500n {vdd} 286.6167n {vdd}
+ 286.7167n 0 326.6167n 0 326.7167n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpu3 dcc_pu_3 0 PWL(
+ 0.0000n 0 66.6167n 0 66.7167n {vdd} 113.2833n {vdd} 113.3833n 0 153.2833n 0
+ 153.3833n {vdd} 199.9500n {vdd} 200.0500n 0 239.9500n 0 240.0500n {vdd} 286.6167n {vdd}
+ 286.7167n 0 326.6167n 0 326.7167n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpu4 dcc_pu_4 0 PWL(
+ 0.0000n 0 113.2833n 0 113.3833n {vdd} 199.9500n {vdd} 200.0500n 0 239.9500n 0
+ 240.0500n {vdd} 286.6167n {vdd} 286.7167n 0 326.6167n 0 326.7167n {vdd} 393.2833n {vdd}
+ 393.3833n 0
+ )
Vpu5 dcc_pu_5 0 PWL(
+ 0.0000n 0 199.9500n 0 200.0500n {vdd} 286.6167n {vdd} 286.7167n 0 326.6167n 0
+ 326.7167n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpu6 dcc_pu_6 0 PWL(
+ 0.0000n 0 286.6167n 0 286.7167n {vdd} 393.2833n {vdd} 393.3833n 0
+ )
Vpd0 dcc_pd_0 0 PWL(
+ 0.0000n 0 446.6167n 0 446.7167n {vdd} 513.2833n {vdd} 513.3833n 0 553.2833n 0
+ 553.3833n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0 640.0500n {vdd} 686.6167n {vdd}
+ 686.7167n 0 773.2833n 0 773.3833n {vdd}
+ )
Vpd1 dcc_pd_1 0 PWL(
+ 0.0000n 0 466.6167n 0 466.7167n {vdd} 513.2833n {vdd} 513.3833n 0 553.2833n 0
+ 553.3833n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0 640.0500n {vdd} 686.6167n {vdd}
+ 686.7167n 0 726.6167n 0 726.7167n {vdd}
+ )
Vpd2 dcc_pd_2 0 PWL(
+ 0.0000n 0 466.6167n 0 466.7167n {vdd} 513.2833n {vdd} 513.3833n 0 553.2833n 0
+ 553.3833n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0 640.0500n {vdd} 686.6167n {vdd}
+ 686.7167n 0 726.6167n 0 726.7167n {vdd}
+ )
Vpd3 dcc_pd_3 0 PWL(
+ 0.0000n 0 466.6167n 0 466.7167n {vdd} 513.2833n {vdd} 513.3833n 0 553.2833n 0
+ 553.3833n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0 640.0500n {vdd} 686.6167n {vdd}
+ 686.7167n 0 726.6167n 0 726.7167n {vdd}
+ )
Vpd4 dcc_pd_4 0 PWL(
+ 0.0000n 0 513.2833n 0 513.3833n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0
+ 640.0500n {vdd} 686.6167n {vdd} 686.7167n 0 726.6167n 0 726.7167n {vdd}
+ )
Vpd5 dcc_pd_5 0 PWL(
+ 0.0000n 0 599.9500n 0 600.0500n {vdd} 686.6167n {vdd} 686.7167n 0 726.6167n 0
+ 726.7167n {vdd}
+ )
Vpd6 dcc_pd_6 0 PWL(
+ 0.0000n 0 686.6167n 0 686.7167n {vdd}
+ )
* end edge_lists rx_dcc_codes

* RECEIVER
Xrx clk_in out dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd_rx vss rx_dcc

* LOAD
* Stage 0 of the line at coarse 0 and fine 128, its output loaded like a tap.
Xstage out tap0 vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vss delay_stage
Ctap tap0 vss 300f
Cw_out out vss 5f ; estimated wire load

.tran 5p 793.633n

* HIGH TIME AT EACH CODE
.meas tran hi_0 trig v(out) val={vdd/2} rise=28 targ v(out) val={vdd/2} fall=28
.meas tran hi_pu1 trig v(out) val={vdd/2} rise=40 targ v(out) val={vdd/2} fall=40
.meas tran hi_pu15 trig v(out) val={vdd/2} rise=68 targ v(out) val={vdd/2} fall=68
.meas tran hi_pu16 trig v(out) val={vdd/2} rise=92 targ v(out) val={vdd/2} fall=92
.meas tran hi_pu31 trig v(out) val={vdd/2} rise=120 targ v(out) val={vdd/2} fall=120
.meas tran hi_pu32 trig v(out) val={vdd/2} rise=144 targ v(out) val={vdd/2} fall=144
.meas tran hi_pu63 trig v(out) val={vdd/2} rise=172 targ v(out) val={vdd/2} fall=172
.meas tran hi_pu64 trig v(out) val={vdd/2} rise=196 targ v(out) val={vdd/2} fall=196
.meas tran hi_pu126 trig v(out) val={vdd/2} rise=224 targ v(out) val={vdd/2} fall=224
.meas tran hi_pu127 trig v(out) val={vdd/2} rise=236 targ v(out) val={vdd/2} fall=236
.meas tran hi_0_pd trig v(out) val={vdd/2} rise=268 targ v(out) val={vdd/2} fall=268
.meas tran hi_pd1 trig v(out) val={vdd/2} rise=280 targ v(out) val={vdd/2} fall=280
.meas tran hi_pd15 trig v(out) val={vdd/2} rise=308 targ v(out) val={vdd/2} fall=308
.meas tran hi_pd16 trig v(out) val={vdd/2} rise=332 targ v(out) val={vdd/2} fall=332
.meas tran hi_pd31 trig v(out) val={vdd/2} rise=360 targ v(out) val={vdd/2} fall=360
.meas tran hi_pd32 trig v(out) val={vdd/2} rise=384 targ v(out) val={vdd/2} fall=384
.meas tran hi_pd63 trig v(out) val={vdd/2} rise=412 targ v(out) val={vdd/2} fall=412
.meas tran hi_pd64 trig v(out) val={vdd/2} rise=436 targ v(out) val={vdd/2} fall=436
.meas tran hi_pd126 trig v(out) val={vdd/2} rise=464 targ v(out) val={vdd/2} fall=464
.meas tran hi_pd127 trig v(out) val={vdd/2} rise=476 targ v(out) val={vdd/2} fall=476

* FIGURES
.meas tran duty_0_pct param='hi_0/1.666667e-09*100'
.meas tran duty_pu1_pct param='hi_pu1/1.666667e-09*100'
.meas tran duty_pd1_pct param='hi_pd1/1.666667e-09*100'
.meas tran duty_pu127_pct param='hi_pu127/1.666667e-09*100'
.meas tran duty_pd127_pct param='hi_pd127/1.666667e-09*100'
.meas tran shift_pu_ps param='(hi_pu127-hi_0)*1e12'
* receiver supply alone, over the last eight cycles at code 0; it includes driving the stage input
.meas tran i_rx avg i(Vdd_rx) from=33.3333n to=46.6667n
.meas tran power_mw param='-i_rx*vdd*1e3'
.meas tran shift_pd_ps param='(hi_pd127-hi_0_pd)*1e12'
* largest step between codes one LSB apart
* begin edge_lists rx_dcc_step
.meas tran step_ps param='max(max(max(max(max(max(max(max(max(abs(hi_pu1-hi_0),
+ abs(hi_pu16-hi_pu15)),
+ abs(hi_pu32-hi_pu31)),
+ abs(hi_pu64-hi_pu63)),
+ abs(hi_pu127-hi_pu126)),
+ abs(hi_pd1-hi_0_pd)),
+ abs(hi_pd16-hi_pd15)),
+ abs(hi_pd32-hi_pd31)),
+ abs(hi_pd64-hi_pd63)),
+ abs(hi_pd127-hi_pd126))*1e12'
* end edge_lists rx_dcc_step
* smallest step in the code's own direction over the measured codes, positive when monotonic
* begin edge_lists rx_dcc_step_min
.meas tran step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min((hi_pu1-hi_0),
+ (hi_pu15-hi_pu1)),
+ (hi_pu16-hi_pu15)),
+ (hi_pu31-hi_pu16)),
+ (hi_pu32-hi_pu31)),
+ (hi_pu63-hi_pu32)),
+ (hi_pu64-hi_pu63)),
+ (hi_pu126-hi_pu64)),
+ (hi_pu127-hi_pu126)),
+ (hi_0_pd-hi_pd1)),
+ (hi_pd1-hi_pd15)),
+ (hi_pd15-hi_pd16)),
+ (hi_pd16-hi_pd31)),
+ (hi_pd31-hi_pd32)),
+ (hi_pd32-hi_pd63)),
+ (hi_pd63-hi_pd64)),
+ (hi_pd64-hi_pd126)),
+ (hi_pd126-hi_pd127))*1e12'
* end edge_lists rx_dcc_step_min

.end
