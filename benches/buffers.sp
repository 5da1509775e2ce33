buffers testbench: output and sense buffers on a tap at 600 MHz
.option method=trap
.param period=1.6667n
.param half={vdd/2}

* SUPPLIES AND CODES
vsupply vdd 0 {vdd}
vout_supply vdd_out 0 {vdd}
vsense_supply vdd_sense 0 {vdd}
vcoarse_0 coarse_0 0 0
vcoarse_1 coarse_1 0 0
vcoarse_2 coarse_2 0 0
vcoarse_3 coarse_3 0 {vdd}
vcoarse_4 coarse_4 0 0
vfine_0 fine_0 0 0
vfine_1 fine_1 0 0
vfine_2 fine_2 0 0
vfine_3 fine_3 0 0
vfine_4 fine_4 0 0
vfine_5 fine_5 0 0
vfine_6 fine_6 0 0
vfine_7 fine_7 0 {vdd}

* TAP DRIVERS
* A stage near its 600 MHz lock codes gives the buffers the slew of a tap. The 41 fF copy has a
* stage of its own, so each tap carries one output buffer with its sense buffer, as in the chip.
vclock clock 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
xinv1 clock_b clock vdd 0 sg13g2_inv_4
xinv2 drive clock_b vdd 0 sg13g2_inv_8
xstage drive tap coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage
xstage41 drive tap41 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd 0 delay_stage

* BUFFERS
* The sense buffer has its own supply. Its input stage is the output buffer's first stage, whose
* power is counted with the output buffer.
xout40 tap out40 mid40 vdd_out 0 out_buffer
cout40 out40 0 40f
xsense mid40 sense vdd_sense 0 sense_buffer
xaverage sense average vdd 0 averager
xout41 tap41 out41 mid41 vdd 0 out_buffer
cout41 out41 0 41f
xsense41 mid41 sense41 vdd 0 sense_buffer
xaverage41 sense41 average41 vdd 0 averager

.tran 2p 12n 0 5p

* OUTPUT BUFFER
.meas tran out_rise trig v(tap) val={half} rise=4 targ v(out40) val={half} rise=4
.meas tran out_fall trig v(tap) val={half} fall=4 targ v(out40) val={half} fall=4
.meas tran out_delay_ps param='(out_rise+out_fall)/2*1e12'
.meas tran stray_rise trig v(out40) val={half} rise=4 targ v(out41) val={half} rise=4
.meas tran stray_fall trig v(out40) val={half} fall=4 targ v(out41) val={half} fall=4
.meas tran out_stray_ps_per_ff param='max(stray_rise,stray_fall)*1e12'
.meas tran out_edge_rise trig v(out40) val={0.2*vdd} rise=4 targ v(out40) val={0.8*vdd} rise=4
.meas tran out_edge_fall trig v(out40) val={0.8*vdd} fall=4 targ v(out40) val={0.2*vdd} fall=4
.meas tran out_edge_ps param='max(out_edge_rise,out_edge_fall)*1e12'
.meas tran out_skew_ps param='(out_rise-out_fall)*1e12'

* SENSE BUFFER
.meas tran sense_rise trig v(tap) val={half} rise=4 targ v(sense) val={half} rise=4
.meas tran sense_fall trig v(tap) val={half} fall=4 targ v(sense) val={half} fall=4
.meas tran sense_delay_ps param='(sense_rise+sense_fall)/2*1e12'
.meas tran sense_edge_rise trig v(sense) val={0.2*vdd} rise=4 targ v(sense) val={0.8*vdd} rise=4
.meas tran sense_edge_fall trig v(sense) val={0.8*vdd} fall=4 targ v(sense) val={0.2*vdd} fall=4
.meas tran sense_edge_ps param='max(sense_edge_rise,sense_edge_fall)*1e12'
.meas tran sense_skew_ps param='(sense_rise-sense_fall)*1e12'

* OUTPUT AGAINST SENSE
* The crossing skews only. The detector compares the averaged sense level with a vmid that the bias
* cell lowers by the sense buffer's own drop, so the duty that reaches the clocks is the detector
* bench's balance, not this difference.
.meas tran duty_skew_ps param='out_skew_ps-sense_skew_ps'
.meas tran duty_error_pct param='(out_skew_ps-sense_skew_ps)/1666.7*100'

* POWER AT 600 MHZ
.meas tran out_current avg i(vout_supply) from={4*period} to={6*period}
.meas tran out_power_uw param='-out_current*vdd*1e6'
.meas tran sense_current avg i(vsense_supply) from={4*period} to={6*period}
.meas tran sense_power_uw param='-sense_current*vdd*1e6'
.end
