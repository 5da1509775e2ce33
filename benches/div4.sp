div4 frequency, restart after idle and idle racing the returning clock at 600 MHz

.option method=trap

* DRIVER
* Two kit inverters and a load give every input real edges. tap0 gets 60 fF, which
* makes an edge of about 200 ps (10 to 90%) at typical, as slow as a tap at lock.
.subckt edge_driver in out vdd vss cl=15f
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u
Xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
Cload out vss {cl}
.ends edge_driver

* CLK_CTL LOAD
* The sampler's eight flop clocks, the comparator and the controller's clock input.
.subckt ctl_load in vdd vss
Xn in_b in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp in_b in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Cclocks in vss 15f
.ends ctl_load

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* tap0 runs from 1.0 ns, stops at 19.33 ns and again at 76.67 ns, and returns at
* 60.0 ns and 84.67 ns. idle covers the first gap, as the loss detector would, and
* falls a quarter period before the clock returns.
Vtap0 tap0_src 0 PWL(
+ 0.00000n 0 1.00000n 0 1.04000n {vdd} 1.83333n {vdd} 1.87333n 0 2.66667n 0
+ 2.70667n {vdd} 3.50000n {vdd} 3.54000n 0 4.33333n 0 4.37333n {vdd} 5.16667n {vdd}
+ 5.20667n 0 6.00000n 0 6.04000n {vdd} 6.83333n {vdd} 6.87333n 0 7.66667n 0
+ 7.70667n {vdd} 8.50000n {vdd} 8.54000n 0 9.33333n 0 9.37333n {vdd} 10.16667n {vdd}
+ 10.20667n 0 11.00000n 0 11.04000n {vdd} 11.83333n {vdd} 11.87333n 0 12.66667n 0
+ 12.70667n {vdd} 13.50000n {vdd} 13.54000n 0 14.33333n 0 14.37333n {vdd} 15.16667n {vdd}
+ 15.20667n 0 16.00000n 0 16.04000n {vdd} 16.83333n {vdd} 16.87333n 0 17.66667n 0
+ 17.70667n {vdd} 18.50000n {vdd} 18.54000n 0 60.00000n 0 60.04000n {vdd} 60.83333n {vdd}
+ 60.87333n 0 61.66667n 0 61.70667n {vdd} 62.50000n {vdd} 62.54000n 0 63.33333n 0
+ 63.37333n {vdd} 64.16667n {vdd} 64.20667n 0 65.00000n 0 65.04000n {vdd} 65.83333n {vdd}
+ 65.87333n 0 66.66667n 0 66.70667n {vdd} 67.50000n {vdd} 67.54000n 0 68.33333n 0
+ 68.37333n {vdd} 69.16667n {vdd} 69.20667n 0 70.00000n 0 70.04000n {vdd} 70.83333n {vdd}
+ 70.87333n 0 71.66667n 0 71.70667n {vdd} 72.50000n {vdd} 72.54000n 0 73.33333n 0
+ 73.37333n {vdd} 74.16667n {vdd} 74.20667n 0 75.00000n 0 75.04000n {vdd} 75.83333n {vdd}
+ 75.87333n 0 84.66667n 0 84.70667n {vdd} 85.50000n {vdd} 85.54000n 0 86.33333n 0
+ 86.37333n {vdd} 87.16667n {vdd} 87.20667n 0 88.00000n 0 88.04000n {vdd} 88.83333n {vdd}
+ 88.87333n 0 89.66667n 0 89.70667n {vdd} 90.50000n {vdd} 90.54000n 0 91.33333n 0
+ 91.37333n {vdd} 92.16667n {vdd} 92.20667n 0 93.00000n 0 93.04000n {vdd} 93.83333n {vdd}
+ 93.87333n 0 94.66667n 0 94.70667n {vdd} 95.50000n {vdd} 95.54000n 0 96.33333n 0
+ 96.37333n {vdd} 97.16667n {vdd} 97.20667n 0 98.00000n 0 98.04000n {vdd} 98.83333n {vdd}
+ 98.87333n 0 99.66667n 0 99.70667n {vdd} 100.50000n {vdd} 100.54000n 0 101.33333n 0
+ 101.37333n {vdd} 102.16667n {vdd} 102.20667n 0 103.00000n 0 103.04000n {vdd} 103.83333n {vdd}
+ 103.87333n 0 104.66667n 0 104.70667n {vdd} 105.50000n {vdd} 105.54000n 0 106.33333n 0
+ 106.37333n {vdd} 107.16667n {vdd} 107.20667n 0 108.00000n 0 108.04000n {vdd} 108.83333n {vdd}
+ 108.87333n 0 109.66667n 0 109.70667n {vdd} 110.50000n {vdd} 110.54000n 0 111.33333n 0
+ 111.37333n {vdd} 112.16667n {vdd} 112.20667n 0 113.00000n 0 113.04000n {vdd} 113.83333n {vdd}
+ 113.87333n 0 114.66667n 0 114.70667n {vdd} 115.50000n {vdd} 115.54000n 0 116.33333n 0
+ 116.37333n {vdd} 117.16667n {vdd} 117.20667n 0 118.00000n 0 118.04000n {vdd} 118.83333n {vdd}
+ 118.87333n 0 119.66667n 0 119.70667n {vdd} 120.50000n {vdd} 120.54000n 0 121.33333n 0
+ 121.37333n {vdd} 122.16667n {vdd} 122.20667n 0 123.00000n 0 123.04000n {vdd} 123.83333n {vdd}
+ 123.87333n 0
+ )
Xdrv_tap0 tap0_src tap0 vdd vss edge_driver cl=60f
Vrst rst_src 0 PWL(0 0 2.0n 0 2.04n {vdd})
Xdrv_rst rst_src rst_n vdd vss edge_driver

* RACES
* Each copy sees idle rise near the clock's return at 84.67 ns, from 200 ps before to
* 200 ps after it, for 300 ps as a loss detector's runt would. Copy f holds idle for 12 ns.
Vidle_a idle_src_a 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.46667n 0 84.50667n {vdd} 84.76667n {vdd} 84.80667n 0)
Xdrv_idle_a idle_src_a idle_a vdd vss edge_driver
Xdut_a tap0 rst_n idle_a clk_ctl_a vdd vss div4
Xload_a clk_ctl_a vdd vss ctl_load
Vidle_b idle_src_b 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.61667n 0 84.65667n {vdd} 84.91667n {vdd} 84.95667n 0)
Xdrv_idle_b idle_src_b idle_b vdd vss edge_driver
Xdut_b tap0 rst_n idle_b clk_ctl_b vdd vss div4
Xload_b clk_ctl_b vdd vss ctl_load
Vidle_c idle_src_c 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.66667n 0 84.70667n {vdd} 84.96667n {vdd} 85.00667n 0)
Xdrv_idle_c idle_src_c idle_c vdd vss edge_driver
Xdut_c tap0 rst_n idle_c clk_ctl_c vdd vss div4
Xload_c clk_ctl_c vdd vss ctl_load
Vidle_d idle_src_d 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.71667n 0 84.75667n {vdd} 85.01667n {vdd} 85.05667n 0)
Xdrv_idle_d idle_src_d idle_d vdd vss edge_driver
Xdut_d tap0 rst_n idle_d clk_ctl_d vdd vss div4
Xload_d clk_ctl_d vdd vss ctl_load
Vidle_e idle_src_e 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.86667n 0 84.90667n {vdd} 85.16667n {vdd} 85.20667n 0)
Xdrv_idle_e idle_src_e idle_e vdd vss edge_driver
Xdut_e tap0 rst_n idle_e clk_ctl_e vdd vss div4
Xload_e clk_ctl_e vdd vss ctl_load
Vidle_f idle_src_f 0 PWL(0 0 23.33333n 0 23.37333n {vdd} 59.58333n {vdd} 59.62333n 0
+ 84.71667n 0 84.75667n {vdd} 96.71667n {vdd} 96.75667n 0)
Xdrv_idle_f idle_src_f idle_f vdd vss edge_driver
Xdut_f tap0 rst_n idle_f clk_ctl_f vdd vss div4
Xload_f clk_ctl_f vdd vss ctl_load

.tran 10p 125.167n 0 27.8p

* FREQUENCY AND PULSE WIDTH
.meas tran ctl_period trig v(clk_ctl_a) val='vdd/2' rise=1 td=98.667n targ v(clk_ctl_a) val='vdd/2' rise=2 td=98.667n
.meas tran ctl_r1 when v(clk_ctl_a)='vdd/2' rise=1 td=98.667n
.meas tran ctl_f1 when v(clk_ctl_a)='vdd/2' fall=1 td=98.667n
.meas tran ctl_f2 when v(clk_ctl_a)='vdd/2' fall=2 td=98.667n
.meas tran ctl_high param='ctl_f1 > ctl_r1 ? ctl_f1 - ctl_r1 : ctl_f2 - ctl_r1'
.meas tran ctl_freq_mhz param='1e-6/ctl_period'
.meas tran ctl_high_ns param='ctl_high*1e9'

* STANDBY AND RESTART
.meas tran standby_ctl_v find v(clk_ctl_a) at=59.000n
.meas tran restart_rise trig v(tap0) val='vdd/2' rise=1 td=59.500n targ v(clk_ctl_a) val='vdd/2' rise=1 td=59.500n
.meas tran restart_delay_ns param='restart_rise*1e9'
.meas tran restart_high trig v(clk_ctl_a) val='vdd/2' rise=1 td=59.500n targ v(clk_ctl_a) val='vdd/2' fall=1 td=59.500n
.meas tran restart_high_ns param='restart_high*1e9'

* SHORTEST HIGH PULSE AROUND THE RACE
* Three high pulses of each copy from just before the return. If clk_ctl is high when
* the window opens, its first fall belongs to an earlier pulse and is skipped.
.meas tran a_r1 when v(clk_ctl_a)='vdd/2' rise=1 td=83.667n
.meas tran a_f1 when v(clk_ctl_a)='vdd/2' fall=1 td=83.667n
.meas tran a_r2 when v(clk_ctl_a)='vdd/2' rise=2 td=83.667n
.meas tran a_f2 when v(clk_ctl_a)='vdd/2' fall=2 td=83.667n
.meas tran a_r3 when v(clk_ctl_a)='vdd/2' rise=3 td=83.667n
.meas tran a_f3 when v(clk_ctl_a)='vdd/2' fall=3 td=83.667n
.meas tran a_r4 when v(clk_ctl_a)='vdd/2' rise=4 td=83.667n
.meas tran a_f4 when v(clk_ctl_a)='vdd/2' fall=4 td=83.667n
.meas tran a_w1 param='a_f1 > a_r1 ? a_f1 - a_r1 : a_f2 - a_r1'
.meas tran a_w2 param='a_f1 > a_r1 ? a_f2 - a_r2 : a_f3 - a_r2'
.meas tran a_w3 param='a_f1 > a_r1 ? a_f3 - a_r3 : a_f4 - a_r3'
.meas tran b_r1 when v(clk_ctl_b)='vdd/2' rise=1 td=83.667n
.meas tran b_f1 when v(clk_ctl_b)='vdd/2' fall=1 td=83.667n
.meas tran b_r2 when v(clk_ctl_b)='vdd/2' rise=2 td=83.667n
.meas tran b_f2 when v(clk_ctl_b)='vdd/2' fall=2 td=83.667n
.meas tran b_r3 when v(clk_ctl_b)='vdd/2' rise=3 td=83.667n
.meas tran b_f3 when v(clk_ctl_b)='vdd/2' fall=3 td=83.667n
.meas tran b_r4 when v(clk_ctl_b)='vdd/2' rise=4 td=83.667n
.meas tran b_f4 when v(clk_ctl_b)='vdd/2' fall=4 td=83.667n
.meas tran b_w1 param='b_f1 > b_r1 ? b_f1 - b_r1 : b_f2 - b_r1'
.meas tran b_w2 param='b_f1 > b_r1 ? b_f2 - b_r2 : b_f3 - b_r2'
.meas tran b_w3 param='b_f1 > b_r1 ? b_f3 - b_r3 : b_f4 - b_r3'
.meas tran c_r1 when v(clk_ctl_c)='vdd/2' rise=1 td=83.667n
.meas tran c_f1 when v(clk_ctl_c)='vdd/2' fall=1 td=83.667n
.meas tran c_r2 when v(clk_ctl_c)='vdd/2' rise=2 td=83.667n
.meas tran c_f2 when v(clk_ctl_c)='vdd/2' fall=2 td=83.667n
.meas tran c_r3 when v(clk_ctl_c)='vdd/2' rise=3 td=83.667n
.meas tran c_f3 when v(clk_ctl_c)='vdd/2' fall=3 td=83.667n
.meas tran c_r4 when v(clk_ctl_c)='vdd/2' rise=4 td=83.667n
.meas tran c_f4 when v(clk_ctl_c)='vdd/2' fall=4 td=83.667n
.meas tran c_w1 param='c_f1 > c_r1 ? c_f1 - c_r1 : c_f2 - c_r1'
.meas tran c_w2 param='c_f1 > c_r1 ? c_f2 - c_r2 : c_f3 - c_r2'
.meas tran c_w3 param='c_f1 > c_r1 ? c_f3 - c_r3 : c_f4 - c_r3'
.meas tran d_r1 when v(clk_ctl_d)='vdd/2' rise=1 td=83.667n
.meas tran d_f1 when v(clk_ctl_d)='vdd/2' fall=1 td=83.667n
.meas tran d_r2 when v(clk_ctl_d)='vdd/2' rise=2 td=83.667n
.meas tran d_f2 when v(clk_ctl_d)='vdd/2' fall=2 td=83.667n
.meas tran d_r3 when v(clk_ctl_d)='vdd/2' rise=3 td=83.667n
.meas tran d_f3 when v(clk_ctl_d)='vdd/2' fall=3 td=83.667n
.meas tran d_r4 when v(clk_ctl_d)='vdd/2' rise=4 td=83.667n
.meas tran d_f4 when v(clk_ctl_d)='vdd/2' fall=4 td=83.667n
.meas tran d_w1 param='d_f1 > d_r1 ? d_f1 - d_r1 : d_f2 - d_r1'
.meas tran d_w2 param='d_f1 > d_r1 ? d_f2 - d_r2 : d_f3 - d_r2'
.meas tran d_w3 param='d_f1 > d_r1 ? d_f3 - d_r3 : d_f4 - d_r3'
.meas tran e_r1 when v(clk_ctl_e)='vdd/2' rise=1 td=83.667n
.meas tran e_f1 when v(clk_ctl_e)='vdd/2' fall=1 td=83.667n
.meas tran e_r2 when v(clk_ctl_e)='vdd/2' rise=2 td=83.667n
.meas tran e_f2 when v(clk_ctl_e)='vdd/2' fall=2 td=83.667n
.meas tran e_r3 when v(clk_ctl_e)='vdd/2' rise=3 td=83.667n
.meas tran e_f3 when v(clk_ctl_e)='vdd/2' fall=3 td=83.667n
.meas tran e_r4 when v(clk_ctl_e)='vdd/2' rise=4 td=83.667n
.meas tran e_f4 when v(clk_ctl_e)='vdd/2' fall=4 td=83.667n
.meas tran e_w1 param='e_f1 > e_r1 ? e_f1 - e_r1 : e_f2 - e_r1'
.meas tran e_w2 param='e_f1 > e_r1 ? e_f2 - e_r2 : e_f3 - e_r2'
.meas tran e_w3 param='e_f1 > e_r1 ? e_f3 - e_r3 : e_f4 - e_r3'
.meas tran f_r1 when v(clk_ctl_f)='vdd/2' rise=1 td=83.667n
.meas tran f_f1 when v(clk_ctl_f)='vdd/2' fall=1 td=83.667n
.meas tran f_r2 when v(clk_ctl_f)='vdd/2' rise=2 td=83.667n
.meas tran f_f2 when v(clk_ctl_f)='vdd/2' fall=2 td=83.667n
.meas tran f_r3 when v(clk_ctl_f)='vdd/2' rise=3 td=83.667n
.meas tran f_f3 when v(clk_ctl_f)='vdd/2' fall=3 td=83.667n
.meas tran f_r4 when v(clk_ctl_f)='vdd/2' rise=4 td=83.667n
.meas tran f_f4 when v(clk_ctl_f)='vdd/2' fall=4 td=83.667n
.meas tran f_w1 param='f_f1 > f_r1 ? f_f1 - f_r1 : f_f2 - f_r1'
.meas tran f_w2 param='f_f1 > f_r1 ? f_f2 - f_r2 : f_f3 - f_r2'
.meas tran f_w3 param='f_f1 > f_r1 ? f_f3 - f_r3 : f_f4 - f_r3'
.meas tran shortest_high_ns param='1e9*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(a_w1, a_w2), a_w3), b_w1), b_w2), b_w3), c_w1), c_w2), c_w3), d_w1), d_w2), d_w3), e_w1), e_w2), e_w3), f_w1), f_w2), f_w3)'

* RESET HOLD-OFF
* Copy f: from idle rising while the clock runs to the reset pulling clk_ctl low. It
* must exceed a clk_ctl high phase at 450 MHz, 4.44 ns.
.meas tran holdoff trig v(idle_f) val='vdd/2' rise=1 td=84.217n targ v(clk_ctl_f) val='vdd/2' fall=1 td=85.217n
.meas tran holdoff_ns param='holdoff*1e9'

.end
