.subckt comparator clk chop inp inn out vdd vss

* INPUT SWAP
* Transmission gates pass the mid-rail inputs at every corner. Their on-resistance sits in the
* path of the kickback, and its mismatch gives an offset that the chopping does not remove,
* because each chop state uses its own pair of switches. Wide switches keep that resistance
* low and the hold capacitors below take the kick instead.
Xmn_sw_pp inp chop_b inp_i vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; straight when chop_s = 0, wide for a low, well matched resistance in the kick path
Xmp_sw_pp inp chop_s inp_i vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; twice the nmos width, so both halves conduct alike at mid-rail
Xmn_sw_nn inn chop_b inn_i vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; wide for a low, well matched resistance in the kick path
Xmp_sw_nn inn chop_s inn_i vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; twice the nmos width, so both halves conduct alike at mid-rail
Xmn_sw_np inn chop_s inp_i vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; crossed when chop_s = 1, wide for a low, well matched resistance in the kick path
Xmp_sw_np inn chop_b inp_i vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; twice the nmos width, so both halves conduct alike at mid-rail
Xmn_sw_pn inp chop_s inn_i vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; wide for a low, well matched resistance in the kick path
Xmp_sw_pn inp chop_b inn_i vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; twice the nmos width, so both halves conduct alike at mid-rail

* HOLD CAPACITORS
Xc_hold_p inp_i vss cap_cmim w=4.5u l=4.5u ; 30 fF, five times the input gate, takes the kick from the tail
Xc_hold_n inn_i vss cap_cmim w=4.5u l=4.5u ; matched to Xc_hold_p

* STRONGARM
Xmn_tail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; fast enough at 150 MHz, limits the kick on the averager
Xmn_inp p1 inp_i tail vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; twice minimum length for offset and flicker, narrow for little kickback
Xmn_inn p2 inn_i tail vss sg13_lv_nmos w=2u l=0.26u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; twice minimum length for offset and flicker, narrow for little kickback
Xmn_xn outn outp p1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; small latch pair, its offset is chopped with the inputs
Xmn_xp outp outn p2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmn_xn
Xmp_xn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; small latch pair, its offset is chopped with the inputs
Xmp_xp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_xn
Xmp_rn outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; reset while clk is low
Xmp_rp outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; as Xmp_rn
Xmp_r1 p1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; precharges p1, small beside the input pair
Xmp_r2 p2 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; as Xmp_r1

* OUTPUT BUFFERS
* Equal inverters isolate the StrongARM from the latch, whose input capacitance depends on
* the stored state and would otherwise favour the previous decision.
Xmn_sense_p low_p outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; high once outp has fallen
Xmp_sense_p low_p outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; twice the nmos width for a mid-rail threshold
Xmn_sense_n low_n outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; high once outn has fallen
Xmp_sense_n low_n outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_sense_p

* OUTPUT SWAP
* Swapped before the latch, so the held decision already has its chop undone. The swap
* only moves while low_p and low_n are both low, which the latch ignores.
Xmn_so_s low_n chop_b set vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; minimum transmission gate, it drives one latch input
Xmp_so_s low_n chop_s set vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; twice the nmos width
Xmn_so_r low_p chop_b reset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; as Xmn_so_s
Xmp_so_r low_p chop_s reset vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_so_s
Xmn_sx_s low_p chop_s set vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; as Xmn_so_s
Xmp_sx_s low_p chop_b set vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_so_s
Xmn_sx_r low_n chop_s reset vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; as Xmn_so_s
Xmp_sx_r low_n chop_b reset vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_so_s

* OUTPUT LATCH
Xmn_nsa q reset vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; SR latch holds the decision through reset
Xmn_nsb q qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; as Xmn_nsa
Xmp_nsa ns_x reset vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u ; stacked pmos three times the nmos width
Xmp_nsb q qb ns_x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u ; as Xmp_nsa
Xmn_nra qb set vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; as Xmn_nsa
Xmn_nrb qb q vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; as Xmn_nsa
Xmp_nra nr_x set vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u ; as Xmp_nsa
Xmp_nrb qb q nr_x vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u ; as Xmp_nsa
Xmn_out out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; out = q
Xmp_out out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; twice the nmos width
Xmn_dummy dummy q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; matches the load on qb
Xmp_dummy dummy q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; as Xmp_out

* CHOP LATCH
* chop is taken only while clk is low and the StrongARM has finished its reset, so it
* never changes during a decision or while a decision passes the output swap.
Xmn_en1 open clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; NOR of clk, low_p and low_n
Xmn_en2 open low_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; as Xmn_en1
Xmn_en3 open low_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; as Xmn_en1
Xmp_en1 en_x clk vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u ; three stacked pmos at three times the nmos width
Xmp_en2 en_y low_p en_x vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u ; as Xmp_en1
Xmp_en3 open low_n en_y vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u ; as Xmp_en1
Xmn_open open_b open vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; minimum inverter, one transmission gate load
Xmp_open open_b open vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; twice the nmos width
Xmn_lat_in chop open chop_m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; latch input gate, minimum
Xmp_lat_in chop open_b chop_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; twice the nmos width
Xmn_chop_b chop_b chop_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; small, the swap has the whole reset half-cycle to settle
Xmp_chop_b chop_b chop_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; twice the nmos width
Xmn_chop_s chop_s chop_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; as Xmn_chop_b
Xmp_chop_s chop_s chop_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; twice the nmos width
Xmn_lat_fb chop_s open_b chop_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; weak feedback, the input gate overrides it
Xmp_lat_fb chop_s open chop_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; twice the nmos width

* WIRES
Cw_outp outp vss 1f ; estimated wire load
Cw_outn outn vss 1f ; estimated wire load
.ends comparator
