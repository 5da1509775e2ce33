.subckt tap_sampler clk tap1 tap2 tap3 tap4 clk_ctl rise_0 rise_1 rise_2 fall_0 fall_1 fall_2 active vdd vss

* RISING-EDGE SAMPLES
Xmp_r01a r0_a tap1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; small, it loads tap0 and the taps
Xmp_r01b r0_x clk r0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r01 r0_x tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r02 r0_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r02a r0_y r0_x r0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r02b r0_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r03 rs0 r0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r03a rs0 clk r0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r03b r0_c r0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r11a r1_a tap2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_r11b r1_x clk r1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r11 r1_x tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r12 r1_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r12a r1_y r1_x r1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r12b r1_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r13 rs1 r1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r13a rs1 clk r1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r13b r1_c r1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r21a r2_a tap3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_r21b r2_x clk r2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r21 r2_x tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r22 r2_y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r22a r2_y r2_x r2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r22b r2_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_r23 rs2 r2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_r23a rs2 clk r2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_r23b r2_c r2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* FALLING-EDGE SAMPLES
Xmn_f01a f0_a tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; small, it loads tap0 and the taps
Xmn_f01b f0_x clk f0_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f01 f0_x tap1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f02 f0_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f02a f0_y f0_x f0_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f02b f0_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f03 fs0 f0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f03a fs0 clk f0_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f03b f0_c f0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f11a f1_a tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_f11b f1_x clk f1_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f11 f1_x tap2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f12 f1_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f12a f1_y f1_x f1_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f12b f1_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f13 fs1 f1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f13a fs1 clk f1_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f13b f1_c f1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f21a f2_a tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_f21b f2_x clk f2_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f21 f2_x tap3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f22 f2_y clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f22a f2_y f2_x f2_b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f22b f2_b clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_f23 fs2 f2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_f23a fs2 clk f2_c vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_f23b f2_c f2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* RETIMING TO CLK_CTL
* Outputs come straight from stage 3, which holds through its keeper while clk_ctl
* rests low in standby.
Xmp_tr01a tr0_a rs0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tr01b tr0_x clk_ctl tr0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr01 tr0_x rs0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr02 tr0_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr02a tr0_y tr0_x tr0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr02b tr0_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr03 rise_0 tr0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr03a rise_0 clk_ctl tr0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr03b tr0_c tr0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr0k1 tr0_k rise_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter
Xmn_tr0k1 tr0_k rise_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr0k2 rise_0 tr0_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_tr0k2 rise_0 tr0_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmp_tr11a tr1_a rs1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tr11b tr1_x clk_ctl tr1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr11 tr1_x rs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr12 tr1_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr12a tr1_y tr1_x tr1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr12b tr1_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr13 rise_1 tr1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr13a rise_1 clk_ctl tr1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr13b tr1_c tr1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr1k1 tr1_k rise_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_tr1k1 tr1_k rise_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr1k2 rise_1 tr1_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_tr1k2 rise_1 tr1_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_tr21a tr2_a rs2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tr21b tr2_x clk_ctl tr2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr21 tr2_x rs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr22 tr2_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr22a tr2_y tr2_x tr2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr22b tr2_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr23 rise_2 tr2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tr23a rise_2 clk_ctl tr2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tr23b tr2_c tr2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr2k1 tr2_k rise_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_tr2k1 tr2_k rise_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tr2k2 rise_2 tr2_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_tr2k2 rise_2 tr2_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_tf01a tf0_a fs0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tf01b tf0_x clk_ctl tf0_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf01 tf0_x fs0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf02 tf0_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf02a tf0_y tf0_x tf0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf02b tf0_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf03 fall_0 tf0_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf03a fall_0 clk_ctl tf0_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf03b tf0_c tf0_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf0k1 tf0_k fall_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_tf0k1 tf0_k fall_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf0k2 fall_0 tf0_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_tf0k2 fall_0 tf0_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_tf11a tf1_a fs1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tf11b tf1_x clk_ctl tf1_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf11 tf1_x fs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf12 tf1_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf12a tf1_y tf1_x tf1_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf12b tf1_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf13 fall_1 tf1_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf13a fall_1 clk_ctl tf1_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf13b tf1_c tf1_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf1k1 tf1_k fall_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_tf1k1 tf1_k fall_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf1k2 fall_1 tf1_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_tf1k2 fall_1 tf1_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_tf21a tf2_a fs2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_tf21b tf2_x clk_ctl tf2_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf21 tf2_x fs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf22 tf2_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf22a tf2_y tf2_x tf2_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf22b tf2_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf23 fall_2 tf2_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_tf23a fall_2 clk_ctl tf2_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_tf23b tf2_c tf2_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf2k1 tf2_k fall_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_tf2k1 tf2_k fall_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_tf2k2 fall_2 tf2_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_tf2k2 fall_2 tf2_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* ACTIVITY
* cyc toggles every controller cycle and seen copies it at each tap4 edge. The two
* agree at the next clk_ctl edge only when tap4 rose during the cycle.
Xmp_cy1a cy_a cyc vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_cy1b cy_x clk_ctl cy_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_cy1 cy_x cyc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_cy2 cy_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_cy2a cy_y cy_x cy_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_cy2b cy_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_cy3 cyc cy_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_cy3a cyc clk_ctl cy_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_cy3b cy_c cy_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_cyk1 cyc_b cyc vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_cyk1 cyc_b cyc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_cyk2 cyc cyc_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_cyk2 cyc cyc_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_sn1a sn_a cyc_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_sn1b sn_x tap4 sn_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_sn1 sn_x cyc_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_sn2 sn_y tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_sn2a sn_y sn_x sn_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_sn2b sn_b tap4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_sn3 seen sn_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_sn3a seen tap4 sn_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_sn3b sn_c sn_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_snk1 seen_b seen vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_snk1 seen_b seen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_snk2 seen seen_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_snk2 seen seen_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_x1 differ cyc seen_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; transmission-gate XOR
Xmp_x1 differ cyc_b seen_b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_x2 differ cyc_b seen vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_x2 differ cyc seen vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_ac1a ac_a differ vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmp_ac1b ac_x clk_ctl ac_a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_ac1 ac_x differ vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_ac2 ac_y clk_ctl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_ac2a ac_y ac_x ac_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_ac2b ac_b clk_ctl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_ac3 active ac_y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
Xmn_ac3a active clk_ctl ac_c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_ac3b ac_c ac_y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_ack1 ac_k active vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
Xmn_ack1 ac_k active vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmp_ack2 active ac_k vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmn_ack2 active ac_k vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* ESTIMATED WIRE LOADS
Cw_clk clk vss 2f ; estimated wire load
Cw_clk_ctl clk_ctl vss 2f ; estimated wire load
Cw_rs0 rs0 vss 0.5f ; estimated wire load
Cw_rs1 rs1 vss 0.5f ; estimated wire load
Cw_rs2 rs2 vss 0.5f ; estimated wire load
Cw_fs0 fs0 vss 0.5f ; estimated wire load
Cw_fs1 fs1 vss 0.5f ; estimated wire load
Cw_fs2 fs2 vss 0.5f ; estimated wire load
Cw_cyc cyc vss 0.5f ; estimated wire load
Cw_seen seen vss 0.5f ; estimated wire load
Cw_differ differ vss 0.5f ; estimated wire load
.ends tap_sampler
