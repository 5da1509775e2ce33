delay_stage testbench: one stage between a stage driver and a tap load
.option method=trap
.param period=6n
.param half={vdd/2}

* SUPPLIES
vsupply vdd 0 {vdd}

* CODES
* (0,0) (0,255) (16,0) (16,127) (16,128) (16,255) (17,0) (15,255) (31,0) (31,255), 18 ns each
vcoarse_0 coarse_0 0 pwl(0 0 108n 0 108.05n {vdd})
vcoarse_1 coarse_1 0 pwl(0 0 126n 0 126.05n {vdd})
vcoarse_2 coarse_2 0 pwl(0 0 126n 0 126.05n {vdd})
vcoarse_3 coarse_3 0 pwl(0 0 126n 0 126.05n {vdd})
vcoarse_4 coarse_4 0 pwl(0 0 36n 0 36.05n {vdd} 126n {vdd} 126.05n 0 144n 0 144.05n {vdd})
vfine_0 fine_0 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_1 fine_1 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_2 fine_2 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_3 fine_3 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_4 fine_4 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_5 fine_5 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_6 fine_6 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 54n 0 54.05n {vdd} 72n {vdd} 72.05n 0 90n 0 90.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})
vfine_7 fine_7 0 pwl(0 0 18n 0 18.05n {vdd} 36n {vdd} 36.05n 0 72n 0 72.05n {vdd} 108n {vdd} 108.05n 0 126n 0 126.05n {vdd} 144n {vdd} 144.05n 0 162n 0 162.05n {vdd})

* DRIVER
* A stage at the same codes makes the input edge, so the slew is that of a tap.
vclock clock 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
xinv1 clock_b clock vdd 0 sg13g2_inv_4
xinv2 drive clock_b vdd 0 sg13g2_inv_8
xdriver drive stage_in coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage

* STAGE UNDER TEST
xdut stage_in tap coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage

* TAP LOAD
xnext tap next_out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage
xout tap clock_out vdd 0 out_buffer
cout clock_out 0 40f
xsense tap sense_out vdd 0 sense_buffer
csense sense_out 0 30f ; averager input, estimated
* phase detector and tap sampler inputs, estimated as one kit inverter
xdetector detector_out tap vdd 0 sg13g2_inv_1

.save all @n.xdut.xna.nsg13_lv_nmos[ids] @n.xdut.xpa.nsg13_lv_pmos[ids] @n.xdut.xnb.nsg13_lv_nmos[ids] @n.xdut.xpb.nsg13_lv_pmos[ids]
.tran 5p 180n 0 10p

* DELAYS
* The last period of each point is measured, after the floating bank nodes have settled.
.meas tran rise_0 trig v(stage_in) val={half} rise=1 td=12n targ v(tap) val={half} rise=1 td=12n
.meas tran fall_0 trig v(stage_in) val={half} fall=1 td=15n targ v(tap) val={half} fall=1 td=15n
.meas tran delay_0 param='(rise_0+fall_0)/2'
.meas tran rise_1 trig v(stage_in) val={half} rise=1 td=30n targ v(tap) val={half} rise=1 td=30n
.meas tran fall_1 trig v(stage_in) val={half} fall=1 td=33n targ v(tap) val={half} fall=1 td=33n
.meas tran delay_1 param='(rise_1+fall_1)/2'
.meas tran rise_2 trig v(stage_in) val={half} rise=1 td=48n targ v(tap) val={half} rise=1 td=48n
.meas tran fall_2 trig v(stage_in) val={half} fall=1 td=51n targ v(tap) val={half} fall=1 td=51n
.meas tran delay_2 param='(rise_2+fall_2)/2'
.meas tran rise_3 trig v(stage_in) val={half} rise=1 td=66n targ v(tap) val={half} rise=1 td=66n
.meas tran fall_3 trig v(stage_in) val={half} fall=1 td=69n targ v(tap) val={half} fall=1 td=69n
.meas tran delay_3 param='(rise_3+fall_3)/2'
.meas tran rise_4 trig v(stage_in) val={half} rise=1 td=84n targ v(tap) val={half} rise=1 td=84n
.meas tran fall_4 trig v(stage_in) val={half} fall=1 td=87n targ v(tap) val={half} fall=1 td=87n
.meas tran delay_4 param='(rise_4+fall_4)/2'
.meas tran rise_5 trig v(stage_in) val={half} rise=1 td=102n targ v(tap) val={half} rise=1 td=102n
.meas tran fall_5 trig v(stage_in) val={half} fall=1 td=105n targ v(tap) val={half} fall=1 td=105n
.meas tran delay_5 param='(rise_5+fall_5)/2'
.meas tran rise_6 trig v(stage_in) val={half} rise=1 td=120n targ v(tap) val={half} rise=1 td=120n
.meas tran fall_6 trig v(stage_in) val={half} fall=1 td=123n targ v(tap) val={half} fall=1 td=123n
.meas tran delay_6 param='(rise_6+fall_6)/2'
.meas tran rise_7 trig v(stage_in) val={half} rise=1 td=138n targ v(tap) val={half} rise=1 td=138n
.meas tran fall_7 trig v(stage_in) val={half} fall=1 td=141n targ v(tap) val={half} fall=1 td=141n
.meas tran delay_7 param='(rise_7+fall_7)/2'
.meas tran rise_8 trig v(stage_in) val={half} rise=1 td=156n targ v(tap) val={half} rise=1 td=156n
.meas tran fall_8 trig v(stage_in) val={half} fall=1 td=159n targ v(tap) val={half} fall=1 td=159n
.meas tran delay_8 param='(rise_8+fall_8)/2'
.meas tran rise_9 trig v(stage_in) val={half} rise=1 td=174n targ v(tap) val={half} rise=1 td=174n
.meas tran fall_9 trig v(stage_in) val={half} fall=1 td=177n targ v(tap) val={half} fall=1 td=177n
.meas tran delay_9 param='(rise_9+fall_9)/2'

* FIGURES
.meas tran delay_bottom_ps param='delay_0*1e12'
.meas tran delay_top_ps param='delay_9*1e12'
.meas tran fine_step_ps param='(delay_5-delay_2)/255*1e12'
.meas tran fine_msb_step_ps param='(delay_4-delay_3)*1e12'
.meas tran coarse_step_ps param='(delay_6-delay_2)*1e12'
.meas tran coarse_mean_step_ps param='(delay_8-delay_0)/31*1e12'
.meas tran fine_range_steps param='(delay_5-delay_2)/(delay_6-delay_2)'
.meas tran msb_overlap_ps param='(delay_7-delay_2)*1e12'
* duty distortion against the 600 MHz period, the shortest in use
.meas tran duty_distortion_pct param='max(max(max(max(max(max(max(max(max(abs(rise_0-fall_0),abs(rise_1-fall_1)),abs(rise_2-fall_2)),abs(rise_3-fall_3)),abs(rise_4-fall_4)),abs(rise_5-fall_5)),abs(rise_6-fall_6)),abs(rise_7-fall_7)),abs(rise_8-fall_8)),abs(rise_9-fall_9))/1.6667n*100'

* PEAK CURRENT PER HALF
.meas tran high_a_n max @n.xdut.xna.nsg13_lv_nmos[ids] from=78n to=90n
.meas tran low_a_n min @n.xdut.xna.nsg13_lv_nmos[ids] from=78n to=90n
.meas tran high_a_p max @n.xdut.xpa.nsg13_lv_pmos[ids] from=78n to=90n
.meas tran low_a_p min @n.xdut.xpa.nsg13_lv_pmos[ids] from=78n to=90n
.meas tran high_b_n max @n.xdut.xnb.nsg13_lv_nmos[ids] from=78n to=90n
.meas tran low_b_n min @n.xdut.xnb.nsg13_lv_nmos[ids] from=78n to=90n
.meas tran high_b_p max @n.xdut.xpb.nsg13_lv_pmos[ids] from=78n to=90n
.meas tran low_b_p min @n.xdut.xpb.nsg13_lv_pmos[ids] from=78n to=90n
.meas tran peak_current_ma param='min(min(max(high_a_n,-low_a_n),max(high_a_p,-low_a_p)),min(max(high_b_n,-low_b_n),max(high_b_p,-low_b_p)))*1e3'

.end
