.subckt touqgen clk_in rst_n clk_0 clk_90 clk_180 clk_270 clk_ctl up rise_0 rise_1 rise_2 fall_0 fall_1 fall_2 active duty_hi lost lost_clear chop en coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd vss

* RECEIVER AND LINE
xreceiver clk_in rx_out dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd vss rx_dcc
xline rx_out tap0 tap1 tap2 tap3 tap4 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss delay_line

* OUTPUT BUFFERS
xout0 tap0 clk_0 buffer_mid0 vdd vss out_buffer
xout1 tap1 clk_90 buffer_mid1 vdd vss out_buffer
xout2 tap2 clk_180 buffer_mid2 vdd vss out_buffer
xout3 tap3 clk_270 buffer_mid3 vdd vss out_buffer
xout4 tap4 out_dummy buffer_mid4 vdd vss out_buffer
Cload_dummy out_dummy vss 40f ; matched dummy load, the 40 fF that each serializer input presents

* SENSE BUFFERS
* Each sense buffer follows its output buffer's first stage, so the mismatch of that stage is
* common to the clock output and the sense output.
xsense0 buffer_mid0 sense0 vdd vss sense_buffer
xsense1 buffer_mid1 sense1 vdd vss sense_buffer
xsense2 buffer_mid2 sense2 vdd vss sense_buffer
xsense3 buffer_mid3 sense3 vdd vss sense_buffer
xsense4 buffer_mid4 sense4 vdd vss sense_buffer

* DETECTORS
xphase tap0 tap4 tap2 up vdd vss bbpd
xsampler tap0 tap1 tap2 tap3 tap4 clk_ctl rise_0 rise_1 rise_2 fall_0 fall_1 fall_2 active vdd vss tap_sampler
xdivider tap0 rst_n idle clk_ctl vdd vss div4
xloss rx_out lost_clear idle lost vdd vss loss_detector
xduty sense0 clk_ctl chop en duty_hi vdd vss duty_detector

* SENSE BUFFER DUMMY LOADS
* Each of sense1 to sense4 carries an averager like the one that sense0 drives.
xaverage1 sense1 average_dummy1 vdd vss averager
xaverage2 sense2 average_dummy2 vdd vss averager
xaverage3 sense3 average_dummy3 vdd vss averager
xaverage4 sense4 average_dummy4 vdd vss averager

* TAP DUMMY LOADS
* Gate-only devices give taps 1 to 4 the detector input gates of tap0 (phase detector ref,
* six sampler clocks, divider clock), in equal gate area for each device type and length.
xdin1 vss tap1 vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; copy of the phase detector input device
xdn1 vss tap1 vss vss sg13_lv_nmos w=4.75u l=0.13u ng=1 ad=1.615p as=1.615p pd=10.18u ps=10.18u ; tap0 nmos gates less the sampler data inputs
xdp1 vdd tap1 vdd vdd sg13_lv_pmos w=6.85u l=0.13u ng=2 ad=2.329p as=2.329p pd=15.06u ps=15.06u ; tap0 pmos gates less the sampler data inputs
xdin2 vss tap2 vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; copy of the phase detector input device
xdn2 vss tap2 vss vss sg13_lv_nmos w=3.85u l=0.13u ng=1 ad=1.309p as=1.309p pd=8.38u ps=8.38u ; as tap1, less the retiming clock of the phase detector too
xdp2 vdd tap2 vdd vdd sg13_lv_pmos w=6.05u l=0.13u ng=2 ad=2.057p as=2.057p pd=13.46u ps=13.46u ; as tap1, less the retiming clock of the phase detector too
xdin3 vss tap3 vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; copy of the phase detector input device
xdn3 vss tap3 vss vss sg13_lv_nmos w=4.75u l=0.13u ng=1 ad=1.615p as=1.615p pd=10.18u ps=10.18u ; as tap1
xdp3 vdd tap3 vdd vdd sg13_lv_pmos w=6.85u l=0.13u ng=2 ad=2.329p as=2.329p pd=15.06u ps=15.06u ; as tap1
xdn4 vss tap4 vss vss sg13_lv_nmos w=4.55u l=0.13u ng=1 ad=1.547p as=1.547p pd=9.78u ps=9.78u ; tap0 nmos gates less the phase detector fb and activity flop
xdp4 vdd tap4 vdd vdd sg13_lv_pmos w=5.35u l=0.13u ng=2 ad=1.819p as=1.819p pd=12.06u ps=12.06u ; tap0 pmos gates less the phase detector fb and activity flop
Cw_dummy1 tap1 vss 3f ; sampler and divider clock wires of tap0
Cw_dummy2 tap2 vss 3f ; as tap1
Cw_dummy3 tap3 vss 3f ; as tap1
Cw_dummy4 tap4 vss 3f ; as tap1
.ends touqgen
