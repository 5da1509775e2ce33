.subckt code_enable node_b enable_in enable_out load load_b vdd vss

* CLOCK FROM THE LINE
* node_b is the inverted node whose quiet time this link serves, high while the node is low.
xn_ck clock node_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; small, drives the latch only
xp_ck clock node_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; small, drives the latch only

* ENABLE LATCH
* Transparent while the node is high, so the enable only changes between load pulses
* and each pulse is whole. The stored level is dynamic and is rewritten every input period.
* It comes up high with the supply, so a line whose enable is held high loads its banks at the
* first edge, and a closed loop makes one harmless load of the held bus at power-up.
xn_tg hold clock enable_in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg hold node_b enable_in vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xp_up vdd hold vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; about 4 fF to vdd, so the link powers up enabled
xn_h enable_n hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min, light load on the dynamic node
xp_h enable_n hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min, light load on the dynamic node
xn_o enable_out enable_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; drives the next link and the NAND
xp_o enable_out enable_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; drives the next link and the NAND

* LOAD PULSE
* load is high while the node is low in an enabled period. The path from the node is two
* gates long, so the banks switch early in the quiet time.
xn_l1 load_b node_b load_x vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; NAND, series pair for 30 fF of pass gates in 40 ps
xn_l2 load_x enable_out vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; NAND, series pair
xp_l1 load_b node_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NAND pull-up, off the critical edge
xp_l2 load_b enable_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; NAND pull-up, off the critical edge
xn_lo load load_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; drives the nmos pass gates of thirteen bits
xp_lo load load_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u ; drives the nmos pass gates of thirteen bits

* ESTIMATED WIRE LOADS
Cw_load load vss 8f ; estimated wire load, along one register
Cw_load_b load_b vss 8f ; estimated wire load, along one register
Cw_enable enable_out vss 3f ; estimated wire load, to the next link
.ends code_enable
