.subckt delay_line in tap0 tap1 tap2 tap3 tap4 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 clk_ctl toggle_b vdd vss

* STAGES
* Node n is the output of inverter half n along the line (mids even, taps odd, 10 and 11 in
* the dummy). At lock node n + 8 switches with node n a period later, so the two share a coarse
* and a fine register. Node n + 4 switches with them but the other way, so it has its own.
xstage0 in tap0 sense0 sense1 coarse0_0 coarse0_1 coarse0_2 coarse0_3 coarse0_4 fine0_0 fine0_1 fine0_2 fine0_3 fine0_4 fine0_5 fine0_6 fine0_7 coarse1_0 coarse1_1 coarse1_2 coarse1_3 coarse1_4 fine1_0 fine1_1 fine1_2 fine1_3 fine1_4 fine1_5 fine1_6 fine1_7 vdd vss delay_stage
xstage1 tap0 tap1 sense2 sense3 coarse2_0 coarse2_1 coarse2_2 coarse2_3 coarse2_4 fine2_0 fine2_1 fine2_2 fine2_3 fine2_4 fine2_5 fine2_6 fine2_7 coarse3_0 coarse3_1 coarse3_2 coarse3_3 coarse3_4 fine3_0 fine3_1 fine3_2 fine3_3 fine3_4 fine3_5 fine3_6 fine3_7 vdd vss delay_stage
xstage2 tap1 tap2 sense4 sense5 coarse4_0 coarse4_1 coarse4_2 coarse4_3 coarse4_4 fine4_0 fine4_1 fine4_2 fine4_3 fine4_4 fine4_5 fine4_6 fine4_7 coarse5_0 coarse5_1 coarse5_2 coarse5_3 coarse5_4 fine5_0 fine5_1 fine5_2 fine5_3 fine5_4 fine5_5 fine5_6 fine5_7 vdd vss delay_stage
xstage3 tap2 tap3 sense6 sense7 coarse6_0 coarse6_1 coarse6_2 coarse6_3 coarse6_4 fine6_0 fine6_1 fine6_2 fine6_3 fine6_4 fine6_5 fine6_6 fine6_7 coarse7_0 coarse7_1 coarse7_2 coarse7_3 coarse7_4 fine7_0 fine7_1 fine7_2 fine7_3 fine7_4 fine7_5 fine7_6 fine7_7 vdd vss delay_stage
xstage4 tap3 tap4 sense8 sense9 coarse0_0 coarse0_1 coarse0_2 coarse0_3 coarse0_4 fine0_0 fine0_1 fine0_2 fine0_3 fine0_4 fine0_5 fine0_6 fine0_7 coarse1_0 coarse1_1 coarse1_2 coarse1_3 coarse1_4 fine1_0 fine1_1 fine1_2 fine1_3 fine1_4 fine1_5 fine1_6 fine1_7 vdd vss delay_stage

* tap4 gets the input load of a next stage
xdummy tap4 dummy_out sense10 sense11 coarse2_0 coarse2_1 coarse2_2 coarse2_3 coarse2_4 fine2_0 fine2_1 fine2_2 fine2_3 fine2_4 fine2_5 fine2_6 fine2_7 coarse3_0 coarse3_1 coarse3_2 coarse3_3 coarse3_4 fine3_0 fine3_1 fine3_2 fine3_3 fine3_4 fine3_5 fine3_6 fine3_7 vdd vss delay_stage

* BUS BUFFERS AND LOAD ENABLE
xdriver coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 clk_ctl toggle_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 enable vdd vss code_driver

* ENABLE CHAIN
* Register g loads while node g is low, its quiet time after its falling edge. The links
* follow in the order of those falling edges, an eighth of a period apart. The enable comes
* from the divider at a phase that moves with the corner, so two links half a period apart
* retime it first. A race at the first leaves it half a period to settle.
xlink_sync sense3 enable enable_sync load_sync load_sync_b vdd vss code_enable
xlink_start sense7 enable_sync enable_start load_start load_start_b vdd vss code_enable
xlink4 sense4 enable_start enable4 load4 load4_b vdd vss code_enable
xlink1 sense1 enable4 enable1 load1 load1_b vdd vss code_enable
xlink6 sense6 enable1 enable6 load6 load6_b vdd vss code_enable
xlink3 sense3 enable6 enable3 load3 load3_b vdd vss code_enable
xlink0 sense0 enable3 enable0 load0 load0_b vdd vss code_enable
xlink5 sense5 enable0 enable5 load5 load5_b vdd vss code_enable
xlink2 sense2 enable5 enable2 load2 load2_b vdd vss code_enable
xlink7 sense7 enable2 enable7 load7 load7_b vdd vss code_enable

* REGISTERS
xcoarse0 load0 load0_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse0_0 coarse0_1 coarse0_2 coarse0_3 coarse0_4 vdd vss coarse_register
xcoarse1 load1 load1_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse1_0 coarse1_1 coarse1_2 coarse1_3 coarse1_4 vdd vss coarse_register
xcoarse2 load2 load2_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse2_0 coarse2_1 coarse2_2 coarse2_3 coarse2_4 vdd vss coarse_register
xcoarse3 load3 load3_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse3_0 coarse3_1 coarse3_2 coarse3_3 coarse3_4 vdd vss coarse_register
xcoarse4 load4 load4_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse4_0 coarse4_1 coarse4_2 coarse4_3 coarse4_4 vdd vss coarse_register
xcoarse5 load5 load5_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse5_0 coarse5_1 coarse5_2 coarse5_3 coarse5_4 vdd vss coarse_register
xcoarse6 load6 load6_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse6_0 coarse6_1 coarse6_2 coarse6_3 coarse6_4 vdd vss coarse_register
xcoarse7 load7 load7_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse7_0 coarse7_1 coarse7_2 coarse7_3 coarse7_4 vdd vss coarse_register
xfine0 load0 load0_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine0_0 fine0_1 fine0_2 fine0_3 fine0_4 fine0_5 fine0_6 fine0_7 vdd vss fine_register
xfine1 load1 load1_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine1_0 fine1_1 fine1_2 fine1_3 fine1_4 fine1_5 fine1_6 fine1_7 vdd vss fine_register
xfine2 load2 load2_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine2_0 fine2_1 fine2_2 fine2_3 fine2_4 fine2_5 fine2_6 fine2_7 vdd vss fine_register
xfine3 load3 load3_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine3_0 fine3_1 fine3_2 fine3_3 fine3_4 fine3_5 fine3_6 fine3_7 vdd vss fine_register
xfine4 load4 load4_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine4_0 fine4_1 fine4_2 fine4_3 fine4_4 fine4_5 fine4_6 fine4_7 vdd vss fine_register
xfine5 load5 load5_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine5_0 fine5_1 fine5_2 fine5_3 fine5_4 fine5_5 fine5_6 fine5_7 vdd vss fine_register
xfine6 load6 load6_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine6_0 fine6_1 fine6_2 fine6_3 fine6_4 fine6_5 fine6_6 fine6_7 vdd vss fine_register
xfine7 load7 load7_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine7_0 fine7_1 fine7_2 fine7_3 fine7_4 fine7_5 fine7_6 fine7_7 vdd vss fine_register
.ends delay_line
