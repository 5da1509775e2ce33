comparator decisions and chopped offset at 150 MHz

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK AND CHOP
* Both come through two kit inverters. chop changes 0.4 ns after the clock edge, as a
* controller register output would.
Vclk clk_src 0 PULSE(0 {vdd} 1.000n 0.05n 0.05n 3.2833n 6.6667n)
Xclk clk_src clk vdd vss driver
Vchop chop_src 0 PWL(
+ 0.0000n 0 1.4000n 0 1.4500n {vdd} 8.0667n {vdd} 8.1167n 0 14.7333n 0
+ 14.7833n {vdd} 21.4000n {vdd} 21.4500n 0 28.0667n 0 28.1167n {vdd} 34.7333n {vdd}
+ 34.7833n 0 41.4000n 0 41.4500n {vdd} 48.0667n {vdd} 48.1167n 0 328.0667n 0
+ 328.1167n {vdd}
+ )
Xchop chop_src chop vdd vss driver

* INPUTS
* Both inputs sit behind 2 kohm and 0.7 pF, the averager's capacitance with a source fast enough
* that a change 0.5 ns after a clock edge has settled to 1% by the next one.
Vinp inp_src 0 PWL(
+ 0.0000n {vdd/2+0.0005000} 21.5000n {vdd/2+0.0005000} 21.6000n {vdd/2+-0.0005000} 48.1667n {vdd/2+-0.0005000} 48.2667n {vdd/2+-0.0020000}
+ 61.5000n {vdd/2+-0.0020000} 61.6000n {vdd/2+-0.0018974} 68.1667n {vdd/2+-0.0018974} 68.2667n {vdd/2+-0.0017949} 74.8333n {vdd/2+-0.0017949}
+ 74.9333n {vdd/2+-0.0016923} 81.5000n {vdd/2+-0.0016923} 81.6000n {vdd/2+-0.0015897} 88.1667n {vdd/2+-0.0015897} 88.2667n {vdd/2+-0.0014872}
+ 94.8333n {vdd/2+-0.0014872} 94.9333n {vdd/2+-0.0013846} 101.5000n {vdd/2+-0.0013846} 101.6000n {vdd/2+-0.0012821} 108.1667n {vdd/2+-0.0012821}
+ 108.2667n {vdd/2+-0.0011795} 114.8333n {vdd/2+-0.0011795} 114.9333n {vdd/2+-0.0010769} 121.5000n {vdd/2+-0.0010769} 121.6000n {vdd/2+-0.0009744}
+ 128.1667n {vdd/2+-0.0009744} 128.2667n {vdd/2+-0.0008718} 134.8333n {vdd/2+-0.0008718} 134.9333n {vdd/2+-0.0007692} 141.5000n {vdd/2+-0.0007692}
+ 141.6000n {vdd/2+-0.0006667} 148.1667n {vdd/2+-0.0006667} 148.2667n {vdd/2+-0.0005641} 154.8333n {vdd/2+-0.0005641} 154.9333n {vdd/2+-0.0004615}
+ 161.5000n {vdd/2+-0.0004615} 161.6000n {vdd/2+-0.0003590} 168.1667n {vdd/2+-0.0003590} 168.2667n {vdd/2+-0.0002564} 174.8333n {vdd/2+-0.0002564}
+ 174.9333n {vdd/2+-0.0001538} 181.5000n {vdd/2+-0.0001538} 181.6000n {vdd/2+-0.0000513} 188.1667n {vdd/2+-0.0000513} 188.2667n {vdd/2+0.0000513}
+ 194.8333n {vdd/2+0.0000513} 194.9333n {vdd/2+0.0001538} 201.5000n {vdd/2+0.0001538} 201.6000n {vdd/2+0.0002564} 208.1667n {vdd/2+0.0002564}
+ 208.2667n {vdd/2+0.0003590} 214.8333n {vdd/2+0.0003590} 214.9333n {vdd/2+0.0004615} 221.5000n {vdd/2+0.0004615} 221.6000n {vdd/2+0.0005641}
+ 228.1667n {vdd/2+0.0005641} 228.2667n {vdd/2+0.0006667} 234.8333n {vdd/2+0.0006667} 234.9333n {vdd/2+0.0007692} 241.5000n {vdd/2+0.0007692}
+ 241.6000n {vdd/2+0.0008718} 248.1667n {vdd/2+0.0008718} 248.2667n {vdd/2+0.0009744} 254.8333n {vdd/2+0.0009744} 254.9333n {vdd/2+0.0010769}
+ 261.5000n {vdd/2+0.0010769} 261.6000n {vdd/2+0.0011795} 268.1667n {vdd/2+0.0011795} 268.2667n {vdd/2+0.0012821} 274.8333n {vdd/2+0.0012821}
+ 274.9333n {vdd/2+0.0013846} 281.5000n {vdd/2+0.0013846} 281.6000n {vdd/2+0.0014872} 288.1667n {vdd/2+0.0014872} 288.2667n {vdd/2+0.0015897}
+ 294.8333n {vdd/2+0.0015897} 294.9333n {vdd/2+0.0016923} 301.5000n {vdd/2+0.0016923} 301.6000n {vdd/2+0.0017949} 308.1667n {vdd/2+0.0017949}
+ 308.2667n {vdd/2+0.0018974} 314.8333n {vdd/2+0.0018974} 314.9333n {vdd/2+0.0020000} 328.1667n {vdd/2+0.0020000} 328.2667n {vdd/2+-0.0020000}
+ 341.5000n {vdd/2+-0.0020000} 341.6000n {vdd/2+-0.0018974} 348.1667n {vdd/2+-0.0018974} 348.2667n {vdd/2+-0.0017949} 354.8333n {vdd/2+-0.0017949}
+ 354.9333n {vdd/2+-0.0016923} 361.5000n {vdd/2+-0.0016923} 361.6000n {vdd/2+-0.0015897} 368.1667n {vdd/2+-0.0015897} 368.2667n {vdd/2+-0.0014872}
+ 374.8333n {vdd/2+-0.0014872} 374.9333n {vdd/2+-0.0013846} 381.5000n {vdd/2+-0.0013846} 381.6000n {vdd/2+-0.0012821} 388.1667n {vdd/2+-0.0012821}
+ 388.2667n {vdd/2+-0.0011795} 394.8333n {vdd/2+-0.0011795} 394.9333n {vdd/2+-0.0010769} 401.5000n {vdd/2+-0.0010769} 401.6000n {vdd/2+-0.0009744}
+ 408.1667n {vdd/2+-0.0009744} 408.2667n {vdd/2+-0.0008718} 414.8333n {vdd/2+-0.0008718} 414.9333n {vdd/2+-0.0007692} 421.5000n {vdd/2+-0.0007692}
+ 421.6000n {vdd/2+-0.0006667} 428.1667n {vdd/2+-0.0006667} 428.2667n {vdd/2+-0.0005641} 434.8333n {vdd/2+-0.0005641} 434.9333n {vdd/2+-0.0004615}
+ 441.5000n {vdd/2+-0.0004615} 441.6000n {vdd/2+-0.0003590} 448.1667n {vdd/2+-0.0003590} 448.2667n {vdd/2+-0.0002564} 454.8333n {vdd/2+-0.0002564}
+ 454.9333n {vdd/2+-0.0001538} 461.5000n {vdd/2+-0.0001538} 461.6000n {vdd/2+-0.0000513} 468.1667n {vdd/2+-0.0000513} 468.2667n {vdd/2+0.0000513}
+ 474.8333n {vdd/2+0.0000513} 474.9333n {vdd/2+0.0001538} 481.5000n {vdd/2+0.0001538} 481.6000n {vdd/2+0.0002564} 488.1667n {vdd/2+0.0002564}
+ 488.2667n {vdd/2+0.0003590} 494.8333n {vdd/2+0.0003590} 494.9333n {vdd/2+0.0004615} 501.5000n {vdd/2+0.0004615} 501.6000n {vdd/2+0.0005641}
+ 508.1667n {vdd/2+0.0005641} 508.2667n {vdd/2+0.0006667} 514.8333n {vdd/2+0.0006667} 514.9333n {vdd/2+0.0007692} 521.5000n {vdd/2+0.0007692}
+ 521.6000n {vdd/2+0.0008718} 528.1667n {vdd/2+0.0008718} 528.2667n {vdd/2+0.0009744} 534.8333n {vdd/2+0.0009744} 534.9333n {vdd/2+0.0010769}
+ 541.5000n {vdd/2+0.0010769} 541.6000n {vdd/2+0.0011795} 548.1667n {vdd/2+0.0011795} 548.2667n {vdd/2+0.0012821} 554.8333n {vdd/2+0.0012821}
+ 554.9333n {vdd/2+0.0013846} 561.5000n {vdd/2+0.0013846} 561.6000n {vdd/2+0.0014872} 568.1667n {vdd/2+0.0014872} 568.2667n {vdd/2+0.0015897}
+ 574.8333n {vdd/2+0.0015897} 574.9333n {vdd/2+0.0016923} 581.5000n {vdd/2+0.0016923} 581.6000n {vdd/2+0.0017949} 588.1667n {vdd/2+0.0017949}
+ 588.2667n {vdd/2+0.0018974} 594.8333n {vdd/2+0.0018974} 594.9333n {vdd/2+0.0020000}
+ )
Rinp inp_src inp 2k
Cinp inp vss 0.7p
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 2k
Cinn inn vss 0.7p

* COMPARATOR AND LOAD
Xcmp clk chop inp inn out vdd vss comparator
Xload out load vdd vss driver
Cw_out out vss 5f ; estimated wire load

* DRIVER
.subckt driver in out vdd vss
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp2 out mid vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
.ends driver

.tran 20p 614.83n

* DECISIONS
* Each decision is read just before the next clock edge.
.meas tran v_pos_chop0 find v(out) at=7.3667n
.meas tran v_pos_chop1 find v(out) at=14.0333n
.meas tran v_pos_chop0b find v(out) at=20.7000n
.meas tran v_pos_chop1b find v(out) at=27.3667n
.meas tran v_neg_chop0 find v(out) at=34.0333n
.meas tran v_neg_chop1 find v(out) at=40.7000n
.meas tran v_neg_chop0b find v(out) at=47.3667n
.meas tran v_neg_chop1b find v(out) at=54.0333n
* The second pair of each sign is reported, after the input has settled.
.meas tran decide_pos_chop0 param='v_pos_chop0b>vdd/2'
.meas tran decide_pos_chop1 param='v_pos_chop1b>vdd/2'
.meas tran decide_neg_chop0 param='v_neg_chop0b>vdd/2'
.meas tran decide_neg_chop1 param='v_neg_chop1b>vdd/2'

* OFFSET
* Each ramp moves the input 0.1026 mV a cycle. The trip point is taken halfway between
* the last input decided low and the first decided high.
.meas tran t_chop0 when v(out)={vdd/2} rise=1 td=61.0000n
.meas tran offset_chop0_mv param='-2+4/39*(floor((t_chop0-61.0000e-9)/6.66667e-9)-0.5)'
.meas tran t_chop1 when v(out)={vdd/2} rise=1 td=341.0000n
.meas tran offset_chop1_mv param='-2+4/39*(floor((t_chop1-341.0000e-9)/6.66667e-9)-0.5)'
.meas tran offset_mv param='(offset_chop0_mv+offset_chop1_mv)/2'

.end
