.subckt div4 clk rst_n idle clk_ctl vdd vss

* STOP REQUEST
Xmn_rstn rst_nb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size
Xmp_rstn rst_nb rst_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min size
Xmn_run1 run idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; NOR, run = 0 asks for a stop
Xmn_run2 run rst_nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NOR
Xmp_run1 run_p idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series pair, wider
Xmp_run2 run rst_nb run_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series pair, wider

* CLOCK PHASES
* ck1 and ck2 clock the synchronizer. ck3 ends the edge pulse that the arbiter passes
* on, about three gate delays after each rising clk.
Xmn_ck1 ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; drives the synchronizer clocks
Xmp_ck1 ck1 clk vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; drives the synchronizer clocks
Xmn_ck2 ck2 ck1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; drives the synchronizer clocks
Xmp_ck2 ck2 ck1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; drives the synchronizer clocks
Xmn_ck3 ck3 ck2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel sets the edge pulse width
Xmp_ck3 ck3 ck2 vdd vdd sg13_lv_pmos w=0.45u l=0.4u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel sets the edge pulse width

* SYNCHRONIZER
* Two static flops that take their data on the falling clk edge, so the release
* reaches the arbiter half a period away from the rising edges. run = 0 sets both.
Xmp_m1 mb1 ck1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min size, master of a flop whose data is 0
Xmn_m1a m1 mb1 m1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmn_m1b m1_n run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmp_m1a m1 mb1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_m1b m1 run vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_m1fa m1f_p m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_m1fb mb1 ck2 m1f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_m1fb mb1 ck1 m1f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_m1fa m1f_n m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmp_s1a s1_p m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_s1b q1b ck2 s1_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_s1b q1b ck1 s1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_s1a s1_n m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_q1a q1 q1b q1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmn_q1b q1_n run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmp_q1a q1 q1b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_q1b q1 run vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_s1fa s1f_p q1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_s1fb q1b ck1 s1f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_s1fb q1b ck2 s1f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_s1fa s1f_n q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmp_m2ia m2i_p q1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_m2ib mb2 ck1 m2i_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_m2ib mb2 ck2 m2i_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_m2ia m2i_n q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_m2a m2 mb2 m2_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmn_m2b m2_n run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmp_m2a m2 mb2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_m2b m2 run vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_m2fa m2f_p m2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_m2fb mb2 ck2 m2f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_m2fb mb2 ck1 m2f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_m2fa m2f_n m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmp_s2a s2_p m2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_s2b q2b ck2 s2_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_s2b q2b ck1 s2_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_s2a s2_n m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_q2a stop q2b q2_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmn_q2b q2_n run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min NAND
Xmp_q2a stop q2b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_q2b stop run vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min NAND
Xmp_s2fa s2f_p stop vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmp_s2fb q2b ck1 s2f_p vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min clocked inverter
Xmn_s2fb q2b ck2 s2f_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter
Xmn_s2fa s2f_n stop vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min clocked inverter

* ARBITER
* Cross-coupled NANDs decide between the synchronized stop and the edge pulse, and the
* filter pair holds both grants low while the pair is metastable. Every clk edge is
* either passed whole or held back until the release.
Xmn_ar1a arb1 stop arb1_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; fast regeneration
Xmn_ar1b arb1_n arb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; fast regeneration
Xmp_ar1a arb1 stop vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; fast regeneration
Xmp_ar1b arb1 arb2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; fast regeneration
Xmn_ar2a arb2 clk arb2_n1 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; three in series, wider
Xmn_ar2b arb2_n1 ck3 arb2_n2 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; three in series, wider
Xmn_ar2c arb2_n2 arb1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; three in series, wider
Xmp_ar2a arb2 clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; fast regeneration
Xmp_ar2b arb2 ck3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; fast regeneration
Xmp_ar2c arb2 arb1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; fast regeneration
Xmp_gs grant_stop arb1 arb2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; source on the other side, metastability filter
Xmn_gs grant_stop arb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size
Xmp_gc grant_clk arb2 arb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; source on the other side, metastability filter
Xmn_gc grant_clk arb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size
Xmn_gc1 clk_div_b grant_clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; light load on the filter
Xmp_gc1 clk_div_b grant_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; light load on the filter
Xmn_gc2 clk_div clk_div_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; drives the first divider stage
Xmp_gc2 clk_div clk_div_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u ; drives the first divider stage

* RESET HOLD-OFF
* The divider is reset only after the stop has held the clock for longer than a
* clk_ctl high phase, so a stop that lands just after a rising clk_ctl stretches that
* pulse instead of cutting it. The release is fast.
Xmn_hold hold grant_stop vss vss sg13_lv_nmos w=0.15u l=6u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak pull-down, sets the hold-off
Xmp_hold hold grant_stop vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; fast release
Xc_hold hold vss cap_cmim w=5u l=6.5u ; hold-off capacitor, about 50 fF
Xmn_rs rst hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter on the slow hold node
Xmp_rs rst hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter on the slow hold node

* DIVIDER
* Two TSPC toggle stages. In reset the clock of each stage rests low, so a reset device
* on each output leaves every node driven.
Xmp_da1a da_a div_a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; first stage, output drives the second clock
Xmp_da1b da_x clk_div da_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_da1 da_x div_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_da2 da_y clk_div vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; precharge
Xmn_da2a da_y da_x da_b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmn_da2b da_b clk_div vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmp_da3 div_a da_y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; output stage
Xmn_da3a div_a clk_div da_c vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; output stack
Xmn_da3b da_c da_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; output stack
Xmn_da_rst div_a rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size, the clock rests low in reset
Xmp_db1a db_a div_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_db1b db_x div_a db_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_db1 db_x div_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_db2 db_y div_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_db2a db_y db_x db_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_db2b db_b div_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_db3 div_b db_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_db3a div_b div_a db_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_db3b db_c db_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_db_rst div_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size, the clock rests low in reset

* OUTPUT
Xmn_o1 clk_ctl_b div_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; taper into the output inverter
Xmp_o1 clk_ctl_b div_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; taper into the output inverter
Xmn_o2 clk_ctl clk_ctl_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; drives the controller clock and the sampler
Xmp_o2 clk_ctl clk_ctl_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u ; drives the controller clock and the sampler

* ESTIMATED WIRE LOADS
Cw_clk clk vss 1f ; estimated wire load
Cw_ck1 ck1 vss 1f ; estimated wire load
Cw_ck2 ck2 vss 1f ; estimated wire load
Cw_stop stop vss 0.5f ; estimated wire load
Cw_clk_div clk_div vss 0.5f ; estimated wire load
Cw_div_a div_a vss 0.5f ; estimated wire load
Cw_clk_ctl clk_ctl vss 3f ; estimated wire load
.ends div4
