.subckt tap_sampler clk tap1 tap2 tap3 tap4 clk_ctl rise_0 rise_1 rise_2 fall_0 fall_1 fall_2 active vdd vss

* RISING-EDGE SAMPLES
* tap0 clocks the six sample flops directly. A clock buffer would delay the samples
* against the taps and move the range boundaries by several times its delay.
Xmp_r01a r0_a tap1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; small, it loads the tap
Xmp_r01b r0_x clk r0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_r01 r0_x tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_r02 r0_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_r02a r0_y r0_x r0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_r02b r0_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_r03 rs0 r0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_r03a rs0 clk r0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_r03b r0_c r0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_r11a r1_a tap2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_r11b r1_x clk r1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_r11 r1_x tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_r12 r1_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_r12a r1_y r1_x r1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_r12b r1_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_r13 rs1 r1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_r13a rs1 clk r1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_r13b r1_c r1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_r21a r2_a tap3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_r21b r2_x clk r2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_r21 r2_x tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_r22 r2_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_r22a r2_y r2_x r2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_r22b r2_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_r23 rs2 r2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_r23a rs2 clk r2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_r23b r2_c r2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack

* FALLING-EDGE SAMPLES
Xmn_f01a f0_a tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; small, it loads the tap
Xmn_f01b f0_x clk f0_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_f01 f0_x tap1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_f02 f0_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; predischarge
Xmp_f02a f0_y f0_x f0_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmp_f02b f0_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmn_f03 fs0 f0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stage
Xmp_f03a fs0 clk f0_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack
Xmp_f03b f0_c f0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack
Xmn_f11a f1_a tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmn_f11b f1_x clk f1_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_f11 f1_x tap2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_f12 f1_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; predischarge
Xmp_f12a f1_y f1_x f1_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmp_f12b f1_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmn_f13 fs1 f1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stage
Xmp_f13a fs1 clk f1_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack
Xmp_f13b f1_c f1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack
Xmn_f21a f2_a tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmn_f21b f2_x clk f2_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_f21 f2_x tap3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_f22 f2_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; predischarge
Xmp_f22a f2_y f2_x f2_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmp_f22b f2_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmn_f23 fs2 f2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stage
Xmp_f23a fs2 clk f2_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack
Xmp_f23b f2_c f2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stack

* RETIMING TO CLK_CTL
* Outputs come straight from stage 3, which holds through its keeper while clk_ctl
* rests low in standby.
Xmp_tr01a tr0_a rs0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tr01b tr0_x clk_ctl tr0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tr01 tr0_x rs0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tr02 tr0_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tr02a tr0_y tr0_x tr0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tr02b tr0_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tr03 rise_0 tr0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tr03a rise_0 clk_ctl tr0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tr03b tr0_c tr0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tr0k1 tr0_k rise_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tr0k1 tr0_k rise_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tr0k2 rise_0 tr0_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tr0k2 rise_0 tr0_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tr11a tr1_a rs1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tr11b tr1_x clk_ctl tr1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tr11 tr1_x rs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tr12 tr1_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tr12a tr1_y tr1_x tr1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tr12b tr1_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tr13 rise_1 tr1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tr13a rise_1 clk_ctl tr1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tr13b tr1_c tr1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tr1k1 tr1_k rise_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tr1k1 tr1_k rise_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tr1k2 rise_1 tr1_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tr1k2 rise_1 tr1_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tr21a tr2_a rs2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tr21b tr2_x clk_ctl tr2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tr21 tr2_x rs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tr22 tr2_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tr22a tr2_y tr2_x tr2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tr22b tr2_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tr23 rise_2 tr2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tr23a rise_2 clk_ctl tr2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tr23b tr2_c tr2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tr2k1 tr2_k rise_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tr2k1 tr2_k rise_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tr2k2 rise_2 tr2_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tr2k2 rise_2 tr2_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tf01a tf0_a fs0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tf01b tf0_x clk_ctl tf0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tf01 tf0_x fs0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tf02 tf0_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tf02a tf0_y tf0_x tf0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tf02b tf0_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tf03 fall_0 tf0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tf03a fall_0 clk_ctl tf0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tf03b tf0_c tf0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tf0k1 tf0_k fall_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tf0k1 tf0_k fall_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tf0k2 fall_0 tf0_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tf0k2 fall_0 tf0_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tf11a tf1_a fs1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tf11b tf1_x clk_ctl tf1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tf11 tf1_x fs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tf12 tf1_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tf12a tf1_y tf1_x tf1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tf12b tf1_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tf13 fall_1 tf1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tf13a fall_1 clk_ctl tf1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tf13b tf1_c tf1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tf1k1 tf1_k fall_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tf1k1 tf1_k fall_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tf1k2 fall_1 tf1_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tf1k2 fall_1 tf1_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tf21a tf2_a fs2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_tf21b tf2_x clk_ctl tf2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_tf21 tf2_x fs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_tf22 tf2_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_tf22a tf2_y tf2_x tf2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_tf22b tf2_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_tf23 fall_2 tf2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_tf23a fall_2 clk_ctl tf2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_tf23b tf2_c tf2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_tf2k1 tf2_k fall_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tf2k1 tf2_k fall_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_tf2k2 fall_2 tf2_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tf2k2 fall_2 tf2_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it

* CLEAR PULSE
* A short low pulse on clear_b starts two gates after each clk_ctl edge, once the
* activity flop has taken its sample.
Xmn_cd1 cd1 clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; delay chain, min size
Xmp_cd1 cd1 clk_ctl vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; delay chain, min size
Xmn_cd2 cd2 cd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; delay chain, min size
Xmp_cd2 cd2 cd1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; delay chain, min size
Xmn_cd3 cd3 cd2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel sets the clear width
Xmp_cd3 cd3 cd2 vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel sets the clear width
Xmn_cd4 cd4 cd3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel sets the clear width
Xmp_cd4 cd4 cd3 vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel sets the clear width
Xmn_cd5 cd5 cd4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel sets the clear width
Xmp_cd5 cd5 cd4 vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel sets the clear width
Xmn_cl1 clear_b cd2 ncl vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; NAND series pair
Xmn_cl2 ncl cd5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; NAND series pair
Xmp_cl1 clear_b cd2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; NAND, min size
Xmp_cl2 clear_b cd5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; NAND, min size
Xmn_cl3 clear clear_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_cl3 clear clear_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter

* TAP4 EDGE CAPTURE
* armed is charged while tap4 is low and emptied by the clear pulse, so only a rising
* edge after the clear pulls seen_b low. A tap4 stuck at either level leaves it high.
Xmp_arm1 arm_a clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size, one tap4 gate load
Xmp_arm2 armed tap4 arm_a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size, one tap4 gate load
Xmn_arm armed clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; empties armed within the clear pulse
Xmn_seen1 seen_b tap4 seen_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size, one tap4 gate load
Xmn_seen2 seen_n armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; overrides the keeper
Xmp_seen seen_b clear_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; overrides the keeper within the clear pulse
Xmp_snk1 seen seen_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_snk1 seen seen_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_snk2 seen_b seen vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_snk2 seen_b seen vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_ac1a ac_a seen_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmp_ac1b ac_x clk_ctl ac_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage
Xmn_ac1 ac_x seen_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage
Xmp_ac2 ac_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; precharge
Xmn_ac2a ac_y ac_x ac_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmn_ac2b ac_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; evaluate stack
Xmp_ac3 active ac_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; output stage
Xmn_ac3a active clk_ctl ac_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmn_ac3b ac_c ac_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; output stack
Xmp_ack1 ac_k active vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_ack1 ac_k active vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter
Xmp_ack2 active ac_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_ack2 active ac_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it

* ESTIMATED WIRE LOADS
Cw_clk clk vss 2f ; estimated wire load
Cw_clk_ctl clk_ctl vss 2f ; estimated wire load
Cw_rs0 rs0 vss 0.5f ; estimated wire load
Cw_rs1 rs1 vss 0.5f ; estimated wire load
Cw_rs2 rs2 vss 0.5f ; estimated wire load
Cw_fs0 fs0 vss 0.5f ; estimated wire load
Cw_fs1 fs1 vss 0.5f ; estimated wire load
Cw_fs2 fs2 vss 0.5f ; estimated wire load
Cw_armed armed vss 0.5f ; estimated wire load
Cw_seen_b seen_b vss 0.5f ; estimated wire load
.ends tap_sampler
