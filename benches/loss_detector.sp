loss_detector timeout, release on the first edge and the sticky lost flag

.option method=trap

* DRIVER
* Two kit inverters and a load give clk and clear real edges. clk gets 60 fF, an edge
* of about 200 ps (10 to 90%) at typical, as slow as the receiver output.
.subckt edge_driver in out vdd vss cl=15f
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u
Xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
Cload out vss {cl}
.ends edge_driver

* NEXT-STAGE INPUT
.subckt gate_input in vdd vss
Xn in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp in_b in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
.ends gate_input

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* clk runs at 600 MHz in three bursts. The first stops low, the second stops high and
* the third starts from high. clear is high for one controller cycle while idle is
* high, which must not clear lost, and again once the clock is back, which must.
Vclk clk_src 0 PWL(
+ 0.00000n 0 1.00000n 0 1.04000n {vdd} 1.83333n {vdd} 1.87333n 0 2.66667n 0
+ 2.70667n {vdd} 3.50000n {vdd} 3.54000n 0 4.33333n 0 4.37333n {vdd} 5.16667n {vdd}
+ 5.20667n 0 6.00000n 0 6.04000n {vdd} 6.83333n {vdd} 6.87333n 0 7.66667n 0
+ 7.70667n {vdd} 8.50000n {vdd} 8.54000n 0 9.33333n 0 9.37333n {vdd} 10.16667n {vdd}
+ 10.20667n 0 100.00000n 0 100.04000n {vdd} 100.83333n {vdd} 100.87333n 0 101.66667n 0
+ 101.70667n {vdd} 102.50000n {vdd} 102.54000n 0 103.33333n 0 103.37333n {vdd} 104.16667n {vdd}
+ 104.20667n 0 105.00000n 0 105.04000n {vdd} 105.83333n {vdd} 105.87333n 0 106.66667n 0
+ 106.70667n {vdd} 107.50000n {vdd} 107.54000n 0 108.33333n 0 108.37333n {vdd} 109.16667n {vdd}
+ 109.20667n 0 110.00000n 0 110.04000n {vdd} 110.83333n {vdd} 110.87333n 0 111.66667n 0
+ 111.70667n {vdd} 112.50000n {vdd} 112.54000n 0 113.33333n 0 113.37333n {vdd} 114.16667n {vdd}
+ 114.20667n 0 115.00000n 0 115.04000n {vdd} 115.83333n {vdd} 115.87333n 0 116.66667n 0
+ 116.70667n {vdd} 117.50000n {vdd} 117.54000n 0 118.33333n 0 118.37333n {vdd} 119.16667n {vdd}
+ 119.20667n 0 120.00000n 0 120.04000n {vdd} 120.83333n {vdd} 120.87333n 0 121.66667n 0
+ 121.70667n {vdd} 122.50000n {vdd} 122.54000n 0 123.33333n 0 123.37333n {vdd} 124.16667n {vdd}
+ 124.20667n 0 125.00000n 0 125.04000n {vdd} 125.83333n {vdd} 125.87333n 0 126.66667n 0
+ 126.70667n {vdd} 127.50000n {vdd} 127.54000n 0 128.33333n 0 128.37333n {vdd} 210.00000n 0
+ 210.04000n {vdd} 210.83333n {vdd} 210.87333n 0 211.66667n 0 211.70667n {vdd} 212.50000n {vdd}
+ 212.54000n 0 213.33333n 0 213.37333n {vdd} 214.16667n {vdd} 214.20667n 0 215.00000n 0
+ 215.04000n {vdd} 215.83333n {vdd} 215.87333n 0 216.66667n 0 216.70667n {vdd} 217.50000n {vdd}
+ 217.54000n 0 218.33333n 0 218.37333n {vdd} 219.16667n {vdd} 219.20667n 0
+ )
Xdrv_clk clk_src clk vdd vss edge_driver cl=60f
Vclear clear_src 0 PWL(0 0 80.0n 0 80.040n {vdd} 86.667n {vdd} 86.707n 0 110.0n 0 110.040n {vdd} 116.667n {vdd} 116.707n 0)
Xdrv_clear clear_src clear vdd vss edge_driver

* DEVICE UNDER TEST
Xdut clk clear idle lost vdd vss loss_detector
Xload_idle idle vdd vss gate_input
Xload_lost lost vdd vss gate_input

.tran 10p 222.0n 0 33.3p

* TIMEOUT
.meas tran timeout trig v(clk) val='vdd/2' rise=1 td=9.133n targ v(idle) val='vdd/2' rise=1 td=9.133n
.meas tran timeout_ns param='timeout*1e9'
.meas tran timeout_high trig v(clk) val='vdd/2' rise=1 td=128.133n targ v(idle) val='vdd/2' rise=1 td=128.133n
.meas tran timeout_high_ns param='timeout_high*1e9'

* RELEASE ON THE FIRST EDGE
.meas tran release trig v(clk) val='vdd/2' rise=1 td=99.8n targ v(idle) val='vdd/2' fall=1 td=99.8n
.meas tran release_ps param='release*1e12'
.meas tran release_high trig v(clk) val='vdd/2' rise=1 td=209.8n targ v(idle) val='vdd/2' fall=1 td=209.8n
.meas tran release_high_ps param='release_high*1e12'

* LOST FLAG
* Read as logic levels: set by the first loss, kept through a clear while idle, kept
* after the clock returns, cleared by clear, set again by the second loss.
.meas tran lost_set_v find v(lost) at=78.0n
.meas tran lost_set param='lost_set_v > vdd/2 ? 1 : 0'
.meas tran lost_held_in_idle_v find v(lost) at=98.0n
.meas tran lost_held_in_idle param='lost_held_in_idle_v > vdd/2 ? 1 : 0'
.meas tran lost_held_after_return_v find v(lost) at=108.0n
.meas tran lost_held_after_return param='lost_held_after_return_v > vdd/2 ? 1 : 0'
.meas tran lost_after_clear_v find v(lost) at=125.0n
.meas tran lost_after_clear param='lost_after_clear_v > vdd/2 ? 1 : 0'
.meas tran lost_set_again_v find v(lost) at=205.0n
.meas tran lost_set_again param='lost_set_again_v > vdd/2 ? 1 : 0'

.end
