.subckt fine_register load load_b fine_t_0 fine_t_1 fine_t_2 fine_t_3 fine_t_4 fine_t_5 fine_t_6 fine_t_7 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss

* Each bit is a pass gate onto a dynamic node that is rewritten at every load, and a line
* driver. A set line feeds the channel charge of the bank halves whose node is low, so a line
* that changes while a node is low kicks that node. Every bit has a predriver, and each stage
* is scaled to its load, so the bits of a many-bit change switch together and their kicks
* cancel. A line carries two bank halves, about 3.8 fF a weight unit with its junctions.
* bit 0
xn_tg0 store_0 load fine_t_0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg0 store_0 load_b fine_t_0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre0 drive_0 store_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min predriver, keeps the low bits in step
xp_pre0 drive_0 store_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min predriver, keeps the low bits in step
xn_d0 fine_0 drive_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
xp_d0 fine_0 drive_0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min
* bit 1
xn_tg1 store_1 load fine_t_1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg1 store_1 load_b fine_t_1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre1 drive_1 store_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min predriver, keeps the low bits in step
xp_pre1 drive_1 store_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min predriver, keeps the low bits in step
xn_d1 fine_1 drive_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
xp_d1 fine_1 drive_1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min
* bit 2
xn_tg2 store_2 load fine_t_2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg2 store_2 load_b fine_t_2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre2 drive_2 store_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min predriver, keeps the low bits in step
xp_pre2 drive_2 store_2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min predriver, keeps the low bits in step
xn_d2 fine_2 drive_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min
xp_d2 fine_2 drive_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
* bit 3
xn_tg3 store_3 load fine_t_3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg3 store_3 load_b fine_t_3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre3 drive_3 store_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min predriver, keeps the low bits in step
xp_pre3 drive_3 store_3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min predriver, keeps the low bits in step
xn_d3 fine_3 drive_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; binary with the bank
xp_d3 fine_3 drive_3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the nmos
* bit 4
xn_tg4 store_4 load fine_t_4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg4 store_4 load_b fine_t_4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre4 drive_4 store_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; predriver, a quarter of the driver
xp_pre4 drive_4 store_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; predriver, a quarter of the driver
xn_d4 fine_4 drive_4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; binary with the bank
xp_d4 fine_4 drive_4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u ; twice the nmos
* bit 5
xn_tg5 store_5 load fine_t_5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; min pass gate
xp_tg5 store_5 load_b fine_t_5 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; min pass gate
xn_pre5 drive_5 store_5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; predriver, a quarter of the driver
xp_pre5 drive_5 store_5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; predriver, a quarter of the driver
xn_d5 fine_5 drive_5 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; binary with the bank
xp_d5 fine_5 drive_5 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; twice the nmos
* bit 6
xn_tg6 store_6 load fine_t_6 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; pass gate, a tenth of the predriver gate
xp_tg6 store_6 load_b fine_t_6 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; pass gate
xn_pre6 drive_6 store_6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; predriver, a quarter of the driver
xp_pre6 drive_6 store_6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.456p as=0.816p pd=3.16u ps=6.16u ; predriver, a quarter of the driver
xn_d6 fine_6 drive_6 vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; binary with the bank
xp_d6 fine_6 drive_6 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; twice the nmos
* bit 7
xn_tg7 store_7 load fine_t_7 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; pass gate, a tenth of the predriver gate
xp_tg7 store_7 load_b fine_t_7 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; pass gate
xn_pre7 drive_7 store_7 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; predriver, a quarter of the driver
xp_pre7 drive_7 store_7 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; predriver, a quarter of the driver
xn_d7 fine_7 drive_7 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; settles 0.5 pF of bank line in 40 ps
xp_d7 fine_7 drive_7 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; twice the nmos

* DECOUPLING
* The drivers take the banks' channel charge from a local supply cap, not from the grid.
xn_dec vss vdd vss vss sg13_lv_nmos w=16u l=5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; about 1 pF, ten edges of channel charge at 2 % droop

* ESTIMATED WIRE LOADS
Cw_fine_7 fine_7 vss 20f ; estimated wire load, one line to two bank halves
.ends fine_register
