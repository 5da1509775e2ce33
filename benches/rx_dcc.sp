rx_dcc duty range and step at 600 MHz

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT CLOCK
* 50 ohm source, 70 ps edges, 50% duty at the 50% points
Vclk clk_src 0 PULSE(0 {vdd} 0.1n 0.07n 0.07n 0.76333n 1.66667n)
Rsrc clk_src clk_in 50

* DUTY CODES
* Codes come in pairs one LSB apart. The first of a pair is held 16 cycles, so the bias
* settles after the jump, the second 8 cycles, and the last cycle of each is measured.
Vpu0 dcc_pu_0 0 PWL(
+ 0.0000n 0 26.6167n 0 26.7167n {vdd} 66.6167n {vdd} 66.7167n 0 79.9500n 0
+ 80.0500n {vdd} 106.6167n {vdd} 106.7167n 0 119.9500n 0 120.0500n {vdd} 146.6167n {vdd}
+ 146.7167n 0 159.9500n 0 160.0500n {vdd} 186.6167n {vdd} 186.7167n 0 199.9500n 0
+ 200.0500n {vdd} 226.6167n {vdd} 226.7167n 0 239.9500n 0 240.0500n {vdd} 266.6167n {vdd}
+ 266.7167n 0 306.6167n 0 306.7167n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpu1 dcc_pu_1 0 PWL(
+ 0.0000n 0 39.9500n 0 40.0500n {vdd} 66.6167n {vdd} 66.7167n 0 79.9500n 0
+ 80.0500n {vdd} 106.6167n {vdd} 106.7167n 0 119.9500n 0 120.0500n {vdd} 146.6167n {vdd}
+ 146.7167n 0 159.9500n 0 160.0500n {vdd} 186.6167n {vdd} 186.7167n 0 199.9500n 0
+ 200.0500n {vdd} 226.6167n {vdd} 226.7167n 0 239.9500n 0 240.0500n {vdd} 266.6167n {vdd}
+ 266.7167n 0 279.9500n 0 280.0500n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpu2 dcc_pu_2 0 PWL(
+ 0.0000n 0 66.6167n 0 66.7167n {vdd} 106.6167n {vdd} 106.7167n 0 119.9500n 0
+ 120.0500n {vdd} 146.6167n {vdd} 146.7167n 0 159.9500n 0 160.0500n {vdd} 186.6167n {vdd}
+ 186.7167n 0 199.9500n 0 200.0500n {vdd} 226.6167n {vdd} 226.7167n 0 239.9500n 0
+ 240.0500n {vdd} 266.6167n {vdd} 266.7167n 0 279.9500n 0 280.0500n {vdd} 319.9500n {vdd}
+ 320.0500n 0
+ )
Vpu3 dcc_pu_3 0 PWL(
+ 0.0000n 0 106.6167n 0 106.7167n {vdd} 146.6167n {vdd} 146.7167n 0 159.9500n 0
+ 160.0500n {vdd} 186.6167n {vdd} 186.7167n 0 199.9500n 0 200.0500n {vdd} 226.6167n {vdd}
+ 226.7167n 0 239.9500n 0 240.0500n {vdd} 266.6167n {vdd} 266.7167n 0 279.9500n 0
+ 280.0500n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpu4 dcc_pu_4 0 PWL(
+ 0.0000n 0 146.6167n 0 146.7167n {vdd} 186.6167n {vdd} 186.7167n 0 199.9500n 0
+ 200.0500n {vdd} 226.6167n {vdd} 226.7167n 0 239.9500n 0 240.0500n {vdd} 266.6167n {vdd}
+ 266.7167n 0 279.9500n 0 280.0500n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpu5 dcc_pu_5 0 PWL(
+ 0.0000n 0 186.6167n 0 186.7167n {vdd} 226.6167n {vdd} 226.7167n 0 266.6167n 0
+ 266.7167n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpu6 dcc_pu_6 0 PWL(
+ 0.0000n 0 226.6167n 0 226.7167n {vdd} 319.9500n {vdd} 320.0500n 0
+ )
Vpd0 dcc_pd_0 0 PWL(
+ 0.0000n 0 399.9500n 0 400.0500n {vdd} 439.9500n {vdd} 440.0500n 0 453.2833n 0
+ 453.3833n {vdd} 479.9500n {vdd} 480.0500n 0 493.2833n 0 493.3833n {vdd} 519.9500n {vdd}
+ 520.0500n 0 533.2833n 0 533.3833n {vdd} 559.9500n {vdd} 560.0500n 0 573.2833n 0
+ 573.3833n {vdd} 599.9500n {vdd} 600.0500n 0 613.2833n 0 613.3833n {vdd} 639.9500n {vdd}
+ 640.0500n 0 679.9500n 0 680.0500n {vdd}
+ )
Vpd1 dcc_pd_1 0 PWL(
+ 0.0000n 0 413.2833n 0 413.3833n {vdd} 439.9500n {vdd} 440.0500n 0 453.2833n 0
+ 453.3833n {vdd} 479.9500n {vdd} 480.0500n 0 493.2833n 0 493.3833n {vdd} 519.9500n {vdd}
+ 520.0500n 0 533.2833n 0 533.3833n {vdd} 559.9500n {vdd} 560.0500n 0 573.2833n 0
+ 573.3833n {vdd} 599.9500n {vdd} 600.0500n 0 613.2833n 0 613.3833n {vdd} 639.9500n {vdd}
+ 640.0500n 0 653.2833n 0 653.3833n {vdd}
+ )
Vpd2 dcc_pd_2 0 PWL(
+ 0.0000n 0 439.9500n 0 440.0500n {vdd} 479.9500n {vdd} 480.0500n 0 493.2833n 0
+ 493.3833n {vdd} 519.9500n {vdd} 520.0500n 0 533.2833n 0 533.3833n {vdd} 559.9500n {vdd}
+ 560.0500n 0 573.2833n 0 573.3833n {vdd} 599.9500n {vdd} 600.0500n 0 613.2833n 0
+ 613.3833n {vdd} 639.9500n {vdd} 640.0500n 0 653.2833n 0 653.3833n {vdd}
+ )
Vpd3 dcc_pd_3 0 PWL(
+ 0.0000n 0 479.9500n 0 480.0500n {vdd} 519.9500n {vdd} 520.0500n 0 533.2833n 0
+ 533.3833n {vdd} 559.9500n {vdd} 560.0500n 0 573.2833n 0 573.3833n {vdd} 599.9500n {vdd}
+ 600.0500n 0 613.2833n 0 613.3833n {vdd} 639.9500n {vdd} 640.0500n 0 653.2833n 0
+ 653.3833n {vdd}
+ )
Vpd4 dcc_pd_4 0 PWL(
+ 0.0000n 0 519.9500n 0 520.0500n {vdd} 559.9500n {vdd} 560.0500n 0 573.2833n 0
+ 573.3833n {vdd} 599.9500n {vdd} 600.0500n 0 613.2833n 0 613.3833n {vdd} 639.9500n {vdd}
+ 640.0500n 0 653.2833n 0 653.3833n {vdd}
+ )
Vpd5 dcc_pd_5 0 PWL(
+ 0.0000n 0 559.9500n 0 560.0500n {vdd} 599.9500n {vdd} 600.0500n 0 639.9500n 0
+ 640.0500n {vdd}
+ )
Vpd6 dcc_pd_6 0 PWL(
+ 0.0000n 0 599.9500n 0 600.0500n {vdd}
+ )

* RECEIVER
Xrx clk_in out dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd vss rx_dcc

* LOAD
* One delay stage input, taken as a kit inverter of the stage's first half with its own load.
Xload_n stage out vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u
Xload_p stage out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 ad=1.53e-12 as=1.53e-12 pd=12.06u ps=12.06u
Cstage stage vss 60f
Cw_out out vss 5f ; estimated wire load

.tran 5p 693.633n

* HIGH TIME AT EACH CODE
.meas tran hi_0 trig v(out) val={vdd/2} rise=16 targ v(out) val={vdd/2} fall=16
.meas tran hi_pu1 trig v(out) val={vdd/2} rise=24 targ v(out) val={vdd/2} fall=24
.meas tran hi_pu3 trig v(out) val={vdd/2} rise=40 targ v(out) val={vdd/2} fall=40
.meas tran hi_pu4 trig v(out) val={vdd/2} rise=48 targ v(out) val={vdd/2} fall=48
.meas tran hi_pu7 trig v(out) val={vdd/2} rise=64 targ v(out) val={vdd/2} fall=64
.meas tran hi_pu8 trig v(out) val={vdd/2} rise=72 targ v(out) val={vdd/2} fall=72
.meas tran hi_pu15 trig v(out) val={vdd/2} rise=88 targ v(out) val={vdd/2} fall=88
.meas tran hi_pu16 trig v(out) val={vdd/2} rise=96 targ v(out) val={vdd/2} fall=96
.meas tran hi_pu31 trig v(out) val={vdd/2} rise=112 targ v(out) val={vdd/2} fall=112
.meas tran hi_pu32 trig v(out) val={vdd/2} rise=120 targ v(out) val={vdd/2} fall=120
.meas tran hi_pu63 trig v(out) val={vdd/2} rise=136 targ v(out) val={vdd/2} fall=136
.meas tran hi_pu64 trig v(out) val={vdd/2} rise=144 targ v(out) val={vdd/2} fall=144
.meas tran hi_pu95 trig v(out) val={vdd/2} rise=160 targ v(out) val={vdd/2} fall=160
.meas tran hi_pu96 trig v(out) val={vdd/2} rise=168 targ v(out) val={vdd/2} fall=168
.meas tran hi_pu126 trig v(out) val={vdd/2} rise=184 targ v(out) val={vdd/2} fall=184
.meas tran hi_pu127 trig v(out) val={vdd/2} rise=192 targ v(out) val={vdd/2} fall=192
.meas tran hi_0_pd trig v(out) val={vdd/2} rise=240 targ v(out) val={vdd/2} fall=240
.meas tran hi_pd1 trig v(out) val={vdd/2} rise=248 targ v(out) val={vdd/2} fall=248
.meas tran hi_pd3 trig v(out) val={vdd/2} rise=264 targ v(out) val={vdd/2} fall=264
.meas tran hi_pd4 trig v(out) val={vdd/2} rise=272 targ v(out) val={vdd/2} fall=272
.meas tran hi_pd7 trig v(out) val={vdd/2} rise=288 targ v(out) val={vdd/2} fall=288
.meas tran hi_pd8 trig v(out) val={vdd/2} rise=296 targ v(out) val={vdd/2} fall=296
.meas tran hi_pd15 trig v(out) val={vdd/2} rise=312 targ v(out) val={vdd/2} fall=312
.meas tran hi_pd16 trig v(out) val={vdd/2} rise=320 targ v(out) val={vdd/2} fall=320
.meas tran hi_pd31 trig v(out) val={vdd/2} rise=336 targ v(out) val={vdd/2} fall=336
.meas tran hi_pd32 trig v(out) val={vdd/2} rise=344 targ v(out) val={vdd/2} fall=344
.meas tran hi_pd63 trig v(out) val={vdd/2} rise=360 targ v(out) val={vdd/2} fall=360
.meas tran hi_pd64 trig v(out) val={vdd/2} rise=368 targ v(out) val={vdd/2} fall=368
.meas tran hi_pd95 trig v(out) val={vdd/2} rise=384 targ v(out) val={vdd/2} fall=384
.meas tran hi_pd96 trig v(out) val={vdd/2} rise=392 targ v(out) val={vdd/2} fall=392
.meas tran hi_pd126 trig v(out) val={vdd/2} rise=408 targ v(out) val={vdd/2} fall=408
.meas tran hi_pd127 trig v(out) val={vdd/2} rise=416 targ v(out) val={vdd/2} fall=416

* FIGURES
.meas tran duty_0_pct param='hi_0/1.666667e-09*100'
.meas tran duty_pu1_pct param='hi_pu1/1.666667e-09*100'
.meas tran duty_pd1_pct param='hi_pd1/1.666667e-09*100'
.meas tran duty_pu127_pct param='hi_pu127/1.666667e-09*100'
.meas tran duty_pd127_pct param='hi_pd127/1.666667e-09*100'
.meas tran shift_pu_ps param='(hi_pu127-hi_0)*1e12'
.meas tran shift_pd_ps param='(hi_pd127-hi_0_pd)*1e12'
.meas tran step_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(hi_pu1-hi_0),
+ abs(hi_pu4-hi_pu3)),
+ abs(hi_pu8-hi_pu7)),
+ abs(hi_pu16-hi_pu15)),
+ abs(hi_pu32-hi_pu31)),
+ abs(hi_pu64-hi_pu63)),
+ abs(hi_pu96-hi_pu95)),
+ abs(hi_pu127-hi_pu126)),
+ abs(hi_pd1-hi_0_pd)),
+ abs(hi_pd4-hi_pd3)),
+ abs(hi_pd8-hi_pd7)),
+ abs(hi_pd16-hi_pd15)),
+ abs(hi_pd32-hi_pd31)),
+ abs(hi_pd64-hi_pd63)),
+ abs(hi_pd96-hi_pd95)),
+ abs(hi_pd127-hi_pd126))*1e12'
* smallest step in the code's own direction over the measured codes, positive when monotonic
.meas tran step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min((hi_pu1-hi_0),
+ (hi_pu3-hi_pu1)),
+ (hi_pu4-hi_pu3)),
+ (hi_pu7-hi_pu4)),
+ (hi_pu8-hi_pu7)),
+ (hi_pu15-hi_pu8)),
+ (hi_pu16-hi_pu15)),
+ (hi_pu31-hi_pu16)),
+ (hi_pu32-hi_pu31)),
+ (hi_pu63-hi_pu32)),
+ (hi_pu64-hi_pu63)),
+ (hi_pu95-hi_pu64)),
+ (hi_pu96-hi_pu95)),
+ (hi_pu126-hi_pu96)),
+ (hi_pu127-hi_pu126)),
+ (hi_0_pd-hi_pd1)),
+ (hi_pd1-hi_pd3)),
+ (hi_pd3-hi_pd4)),
+ (hi_pd4-hi_pd7)),
+ (hi_pd7-hi_pd8)),
+ (hi_pd8-hi_pd15)),
+ (hi_pd15-hi_pd16)),
+ (hi_pd16-hi_pd31)),
+ (hi_pd31-hi_pd32)),
+ (hi_pd32-hi_pd63)),
+ (hi_pd63-hi_pd64)),
+ (hi_pd64-hi_pd95)),
+ (hi_pd95-hi_pd96)),
+ (hi_pd96-hi_pd126)),
+ (hi_pd126-hi_pd127))*1e12'

.end
