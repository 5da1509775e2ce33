.subckt coarse_register load load_b coarse_n_0 coarse_n_1 coarse_n_2 coarse_n_3 coarse_t_4 coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 vdd vss

* Each bit is a pass gate onto a dynamic node that is rewritten at every load. A line drives
* the switch gates of one or two bank halves and must settle within the quiet time, and its
* low level must stay low while an off cap's plate swings.
* bit 0
xn_tg0 store_0 load coarse_n_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg0 store_0 load_b coarse_n_0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_d0 coarse_0 store_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
xp_d0 coarse_0 store_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
* bit 1
xn_tg1 store_1 load coarse_n_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg1 store_1 load_b coarse_n_1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_d1 coarse_1 store_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; binary with the switches
xp_d1 coarse_1 store_1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the nmos
* bit 2
xn_tg2 store_2 load coarse_n_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg2 store_2 load_b coarse_n_2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_d2 coarse_2 store_2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; binary with the switches
xp_d2 coarse_2 store_2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; twice the nmos
* bit 3
xn_tg3 store_3 load coarse_n_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg3 store_3 load_b coarse_n_3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_d3 coarse_3 store_3 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; binary with the switches
xp_d3 coarse_3 store_3 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; twice the nmos
* bit 4
xn_tg4 store_4 load coarse_t_4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg4 store_4 load_b coarse_t_4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre4 drive_4 store_4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; predriver, a sixth of the driver
xp_pre4 drive_4 store_4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; predriver, a sixth of the driver
xn_d4 coarse_4 drive_4 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; settles 0.16 pF of switch gates in 40 ps
xp_d4 coarse_4 drive_4 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; twice the nmos

* ESTIMATED WIRE LOADS
Cw_coarse_4 coarse_4 vss 20f ; estimated wire load, one line to two bank halves
.ends coarse_register
