.subckt delay_line in tap0 tap1 tap2 tap3 tap4 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss

* CODE DRIVERS
xcodes coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss code_driver

* STAGES
xstage0 in tap0 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage
xstage1 tap0 tap1 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage
xstage2 tap1 tap2 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage
xstage3 tap2 tap3 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage
xstage4 tap3 tap4 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage

* tap4 gets the input load of a next stage
xdummy tap4 dummy_out bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss delay_stage
.ends delay_line
