delay_stage testbench: one stage between a stage driver and a tap load, at eight codes
.option method=trap
.param width=4.4n
.param half={vdd/2}

* ONE CHAIN
* Kit inverters and a stage at the same codes make the input edge, so its slew is that of a tap.
.subckt chain clock coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd
xinv1 clock_b clock vdd 0 sg13g2_inv_4
xinv2 drive clock_b vdd 0 sg13g2_inv_8
xdriver drive stage_in coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage
xdut stage_in tap coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage
xnext tap next_out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage
xload_in stage_in vdd tap_load
xload tap vdd tap_load
.ends chain

* TAP LOAD
* The driver's output carries a whole tap load too. A lighter stage_in gives the DUT unequal
* rising and falling input edges, which read as a duty distortion of the DUT (0.36 % at typ).
.subckt tap_load tap vdd
xout tap clock_out buffer_mid vdd 0 out_buffer
cout clock_out 0 40f
xsense buffer_mid sense_out vdd 0 sense_buffer
xaverage sense_out average vdd 0 averager
* detector, sampler and divider inputs, as the top level's dummies on tap 1
xdetector_in 0 tap 0 0 sg13_lv_nmos w=12u l=0.3u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u
xdetector_n 0 tap 0 0 sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u
xdetector_p vdd tap vdd vdd sg13_lv_pmos w=7.65u l=0.13u ng=2 ad=2.601p as=2.601p pd=16.66u ps=16.66u
cdetector_wire tap 0 3f
.ends tap_load

* SUPPLY AND INPUT
* The supply ramps up from zero so the switched-off coarse caps start discharged, as in
* running operation. The input falls once before the measured rising and falling edges.
vsupply vdd 0 pwl(0 0 0.2n {vdd})
vclock clock 0 pulse({vdd} 0 1n 30p 30p {width} {2*width})

* CHAINS AT (COARSE, FINE)
xbottom clock 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd chain ; (0, 0)
xtop clock vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd chain ; (31, 255)
xmid clock 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd chain ; (16, 0)
xmid_top clock 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd chain ; (16, 255)
xabove clock vdd 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd chain ; (17, 0)
xbelow clock vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd chain ; (15, 255)
xmid_127 clock 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd chain ; (16, 127)
xmid_128 clock 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd vdd chain ; (16, 128)

.save all @n.xmid_128.xdut.xna.nsg13_lv_nmos[ids] @n.xmid_128.xdut.xpa.nsg13_lv_pmos[ids] @n.xmid_128.xdut.xnb.nsg13_lv_nmos[ids] @n.xmid_128.xdut.xpb.nsg13_lv_pmos[ids]
.tran 5p {2n+3*width} 0 10p

* DELAYS
.meas tran rise_bottom trig v(xbottom.stage_in) val={half} rise=1 td={1n+width} targ v(xbottom.tap) val={half} rise=1 td={1n+width}
.meas tran fall_bottom trig v(xbottom.stage_in) val={half} fall=1 td={1n+2*width} targ v(xbottom.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_top trig v(xtop.stage_in) val={half} rise=1 td={1n+width} targ v(xtop.tap) val={half} rise=1 td={1n+width}
.meas tran fall_top trig v(xtop.stage_in) val={half} fall=1 td={1n+2*width} targ v(xtop.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_mid trig v(xmid.stage_in) val={half} rise=1 td={1n+width} targ v(xmid.tap) val={half} rise=1 td={1n+width}
.meas tran fall_mid trig v(xmid.stage_in) val={half} fall=1 td={1n+2*width} targ v(xmid.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_mid_top trig v(xmid_top.stage_in) val={half} rise=1 td={1n+width} targ v(xmid_top.tap) val={half} rise=1 td={1n+width}
.meas tran fall_mid_top trig v(xmid_top.stage_in) val={half} fall=1 td={1n+2*width} targ v(xmid_top.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_above trig v(xabove.stage_in) val={half} rise=1 td={1n+width} targ v(xabove.tap) val={half} rise=1 td={1n+width}
.meas tran fall_above trig v(xabove.stage_in) val={half} fall=1 td={1n+2*width} targ v(xabove.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_below trig v(xbelow.stage_in) val={half} rise=1 td={1n+width} targ v(xbelow.tap) val={half} rise=1 td={1n+width}
.meas tran fall_below trig v(xbelow.stage_in) val={half} fall=1 td={1n+2*width} targ v(xbelow.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_mid_127 trig v(xmid_127.stage_in) val={half} rise=1 td={1n+width} targ v(xmid_127.tap) val={half} rise=1 td={1n+width}
.meas tran fall_mid_127 trig v(xmid_127.stage_in) val={half} fall=1 td={1n+2*width} targ v(xmid_127.tap) val={half} fall=1 td={1n+2*width}
.meas tran rise_mid_128 trig v(xmid_128.stage_in) val={half} rise=1 td={1n+width} targ v(xmid_128.tap) val={half} rise=1 td={1n+width}
.meas tran fall_mid_128 trig v(xmid_128.stage_in) val={half} fall=1 td={1n+2*width} targ v(xmid_128.tap) val={half} fall=1 td={1n+2*width}

* FIGURES
.meas tran delay_bottom_ps param='(rise_bottom+fall_bottom)/2*1e12'
.meas tran delay_top_ps param='(rise_top+fall_top)/2*1e12'
.meas tran fine_step_ps param='((rise_mid_top+fall_mid_top)/2-(rise_mid+fall_mid)/2)/255*1e12'
.meas tran fine_msb_step_ps param='((rise_mid_128+fall_mid_128)/2-(rise_mid_127+fall_mid_127)/2)*1e12'
.meas tran coarse_step_ps param='((rise_above+fall_above)/2-(rise_mid+fall_mid)/2)*1e12'
.meas tran fine_range_steps param='((rise_mid_top+fall_mid_top)/2-(rise_mid+fall_mid)/2)/((rise_above+fall_above)/2-(rise_mid+fall_mid)/2)'
.meas tran msb_overlap_ps param='((rise_below+fall_below)/2-(rise_mid+fall_mid)/2)*1e12'
* duty distortion against the 600 MHz period, the shortest in use
.meas tran duty_distortion_pct param='max(max(max(max(max(max(max(abs(rise_bottom-fall_bottom),abs(rise_top-fall_top)),abs(rise_mid-fall_mid)),abs(rise_mid_top-fall_mid_top)),abs(rise_above-fall_above)),abs(rise_below-fall_below)),abs(rise_mid_127-fall_mid_127)),abs(rise_mid_128-fall_mid_128))/1.6667n*100'

* PEAK CURRENT PER HALF
* the smaller of the pull-up and pull-down peaks of each half, at (16, 128)
.meas tran high_a_n max @n.xmid_128.xdut.xna.nsg13_lv_nmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran low_a_n min @n.xmid_128.xdut.xna.nsg13_lv_nmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran high_a_p max @n.xmid_128.xdut.xpa.nsg13_lv_pmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran low_a_p min @n.xmid_128.xdut.xpa.nsg13_lv_pmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran high_b_n max @n.xmid_128.xdut.xnb.nsg13_lv_nmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran low_b_n min @n.xmid_128.xdut.xnb.nsg13_lv_nmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran high_b_p max @n.xmid_128.xdut.xpb.nsg13_lv_pmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran low_b_p min @n.xmid_128.xdut.xpb.nsg13_lv_pmos[ids] from={1n+width} to={1n+2.5*width}
.meas tran peak_current_ma param='min(min(max(high_a_n,-low_a_n),max(high_a_p,-low_a_p)),min(max(high_b_n,-low_b_n),max(high_b_p,-low_b_p)))*1e3'

.end
