.subckt code_driver coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 clk_ctl toggle_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 enable vdd vss

* BUS BUFFERS
* Each controller output sees one small gate. The inverted bus feeds every register of the line.
xn_c0 coarse_n_0 coarse_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; eight coarse registers, 1 fF each
xp_c0 coarse_n_0 coarse_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the nmos for equal edges
xn_c1 coarse_n_1 coarse_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as coarse 0
xp_c1 coarse_n_1 coarse_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as coarse 0
xn_c2 coarse_n_2 coarse_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as coarse 0
xp_c2 coarse_n_2 coarse_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as coarse 0
xn_c3 coarse_n_3 coarse_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as coarse 0
xp_c3 coarse_n_3 coarse_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as coarse 0
xn_c4 coarse_n_4 coarse_4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as coarse 0
xp_c4 coarse_n_4 coarse_4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as coarse 0
xn_f0 fine_n_0 fine_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the true-bus inverter
xp_f0 fine_n_0 fine_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f1 fine_n_1 fine_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the true-bus inverter
xp_f1 fine_n_1 fine_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f2 fine_n_2 fine_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the true-bus inverter
xp_f2 fine_n_2 fine_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f3 fine_n_3 fine_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the true-bus inverter
xp_f3 fine_n_3 fine_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f4 fine_n_4 fine_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the true-bus inverter
xp_f4 fine_n_4 fine_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f5 fine_n_5 fine_5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; feeds the stiff true-bus inverter
xp_f5 fine_n_5 fine_5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_f6 fine_n_6 fine_6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; feeds the stiff true-bus inverter
xp_f6 fine_n_6 fine_6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the nmos
xn_f7 fine_n_7 fine_7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; feeds the stiff true-bus inverter
xp_f7 fine_n_7 fine_7 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; twice the nmos

* TRUE BUS FOR THE PREDRIVEN BITS
* Every fine bit and coarse bit 4 take a predriver behind the register, which inverts once
* more. A register that opens shares charge with the bus while others may be open, so the
* widest bits get a stiff bus.
xn_tfine_0 fine_t_0 fine_n_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; storage gates of the registers behind it
xp_tfine_0 fine_t_0 fine_n_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_tfine_1 fine_t_1 fine_n_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; storage gates of the registers behind it
xp_tfine_1 fine_t_1 fine_n_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_tfine_2 fine_t_2 fine_n_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; storage gates of the registers behind it
xp_tfine_2 fine_t_2 fine_n_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_tfine_3 fine_t_3 fine_n_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; storage gates of the registers behind it
xp_tfine_3 fine_t_3 fine_n_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_tfine_4 fine_t_4 fine_n_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; storage gates of the registers behind it
xp_tfine_4 fine_t_4 fine_n_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_tfine_5 fine_t_5 fine_n_5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; storage gates of the registers behind it
xp_tfine_5 fine_t_5 fine_n_5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; twice the nmos
xn_tfine_6 fine_t_6 fine_n_6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; stiff, four registers' pass gates share its charge
xp_tfine_6 fine_t_6 fine_n_6 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; twice the nmos
xn_tfine_7 fine_t_7 fine_n_7 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; stiff, four registers' pass gates share its charge
xp_tfine_7 fine_t_7 fine_n_7 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u ; twice the nmos
xn_tcoarse_4 coarse_t_4 coarse_n_4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; storage gates of the registers behind it
xp_tcoarse_4 coarse_t_4 coarse_n_4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the nmos

* LOAD ENABLE
* High for the second input period of each controller cycle, when clk_ctl is high and the
* first divider stage low. Only toggle_b changes at either end of that period, so the
* enable has no glitch where clk_ctl and the first stage switch together.
xn_en1 enable_n clk_ctl enable_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND, stacked pair
xn_en2 enable_x toggle_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND, stacked pair
xp_en1 enable_n clk_ctl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND, min
xp_en2 enable_n toggle_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; NAND, min
xn_en3 enable enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; drives one latch input
xp_en3 enable enable_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; drives one latch input

* ESTIMATED WIRE LOADS
Cw_bus_coarse coarse_n_4 vss 20f ; estimated wire load, bus to eight registers along the line
Cw_bus_fine fine_t_7 vss 20f ; estimated wire load, bus to eight registers along the line
Cw_enable enable vss 5f ; estimated wire load
.ends code_driver
