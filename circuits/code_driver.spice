.subckt code_driver coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss

* Every bit has the same two stages with the same fanout, scaled to its line and its wire,
* so the bits of a many-bit change switch together. Small bits get gate pads on the input
* stage instead of a smaller input device.

* FINE LINES
* A fine cap holds its channel only while its line is within a threshold of vdd, so lines
* that cross at mid-supply leave both caps off for a moment and pull the edges in flight
* early (10 ps at typical, 600 MHz, fine 127 to 128). Each fine line therefore falls
* about 90 ps after it would rise.
* fine 0
xn_pre_fine_0 pre_fine_0 fine_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_0 pre_fine_0 fine_0 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_0 bank_fine_0 pre_fine_0 vss vss sg13_lv_nmos w=1.98u l=0.13u ng=1 ad=0.6732p as=0.6732p pd=4.64u ps=4.64u ; binary with the bank, weak so the line falls late
xp_fine_0 bank_fine_0 pre_fine_0 vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=2 ad=0.6536p as=1.17p pd=4.2u ps=8.24u ; sets the rise, as the other bits
xn_pad_fine_0 vss pre_fine_0 vss vss sg13_lv_nmos w=7.28u l=0.13u ng=4 ad=1.383p as=1.929p pd=8.8u ps=13.04u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_0 vdd pre_fine_0 vdd vdd sg13_lv_pmos w=14.56u l=0.13u ng=8 ad=2.766p as=3.312p pd=17.6u ps=21.84u ; gate pad
* fine 1
xn_pre_fine_1 pre_fine_1 fine_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_1 pre_fine_1 fine_1 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_1 bank_fine_1 pre_fine_1 vss vss sg13_lv_nmos w=2.54u l=0.13u ng=2 ad=0.4826p as=0.8636p pd=3.3u ps=6.44u ; binary with the bank, weak so the line falls late
xp_fine_1 bank_fine_1 pre_fine_1 vdd vdd sg13_lv_pmos w=4.42u l=0.13u ng=4 ad=0.8398p as=1.171p pd=5.94u ps=8.75u ; sets the rise, as the other bits
xn_pad_fine_1 vss pre_fine_1 vss vss sg13_lv_nmos w=6.79u l=0.13u ng=4 ad=1.29p as=1.799p pd=8.31u ps=12.3u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_1 vdd pre_fine_1 vdd vdd sg13_lv_pmos w=13.58u l=0.13u ng=8 ad=2.58p as=3.089p pd=16.62u ps=20.62u ; gate pad
* fine 2
xn_pre_fine_2 pre_fine_2 fine_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_2 pre_fine_2 fine_2 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_2 bank_fine_2 pre_fine_2 vss vss sg13_lv_nmos w=3.67u l=0.13u ng=2 ad=0.6973p as=1.248p pd=4.43u ps=8.7u ; binary with the bank, weak so the line falls late
xp_fine_2 bank_fine_2 pre_fine_2 vdd vdd sg13_lv_pmos w=6.38u l=0.13u ng=4 ad=1.212p as=1.691p pd=7.9u ps=11.69u ; sets the rise, as the other bits
xn_pad_fine_2 vss pre_fine_2 vss vss sg13_lv_nmos w=5.81u l=0.13u ng=4 ad=1.104p as=1.54p pd=7.33u ps=10.84u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_2 vdd pre_fine_2 vdd vdd sg13_lv_pmos w=11.62u l=0.13u ng=8 ad=2.208p as=2.644p pd=14.66u ps=18.16u ; gate pad
* fine 3
xn_pre_fine_3 pre_fine_3 fine_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_3 pre_fine_3 fine_3 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_3 bank_fine_3 pre_fine_3 vss vss sg13_lv_nmos w=5.92u l=0.13u ng=4 ad=1.125p as=1.569p pd=7.44u ps=11u ; binary with the bank, weak so the line falls late
xp_fine_3 bank_fine_3 pre_fine_3 vdd vdd sg13_lv_pmos w=10.3u l=0.13u ng=8 ad=1.957p as=2.343p pd=13.34u ps=16.52u ; sets the rise, as the other bits
xn_pad_fine_3 vss pre_fine_3 vss vss sg13_lv_nmos w=3.85u l=0.13u ng=2 ad=0.7315p as=1.309p pd=4.61u ps=9.06u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_3 vdd pre_fine_3 vdd vdd sg13_lv_pmos w=7.7u l=0.13u ng=4 ad=1.463p as=2.041p pd=9.22u ps=13.67u ; gate pad
* fine 4
xn_pre_fine_4 pre_fine_4 fine_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_4 pre_fine_4 fine_4 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_4 bank_fine_4 pre_fine_4 vss vss sg13_lv_nmos w=10.43u l=0.13u ng=8 ad=1.982p as=2.373p pd=13.47u ps=16.68u ; binary with the bank, weak so the line falls late
xp_fine_4 bank_fine_4 pre_fine_4 vdd vdd sg13_lv_pmos w=18.14u l=0.13u ng=16 ad=3.447p as=3.787p pd=24.22u ps=27.09u ; sets the rise, as the other bits
* fine 5
xn_pre_fine_5 pre_fine_5 fine_5 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u ; input, 1/30 of the driver
xp_pre_fine_5 pre_fine_5 fine_5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; weak, so the line falls late
xn_fine_5 bank_fine_5 pre_fine_5 vss vss sg13_lv_nmos w=19.46u l=0.13u ng=16 ad=3.697p as=4.062p pd=25.54u ps=28.57u ; binary with the bank, weak so the line falls late
xp_fine_5 bank_fine_5 pre_fine_5 vdd vdd sg13_lv_pmos w=33.84u l=0.13u ng=32 ad=6.43p as=6.747p pd=46u ps=48.72u ; sets the rise, as the other bits
* fine 6
xn_pre_fine_6 pre_fine_6 fine_6 vss vss sg13_lv_nmos w=1.09u l=0.13u ng=1 ad=0.3706p as=0.3706p pd=2.86u ps=2.86u ; input, 1/30 of the driver
xp_pre_fine_6 pre_fine_6 fine_6 vdd vdd sg13_lv_pmos w=1.74u l=0.13u ng=1 ad=0.5916p as=0.5916p pd=4.16u ps=4.16u ; weak, so the line falls late
xn_fine_6 bank_fine_6 pre_fine_6 vss vss sg13_lv_nmos w=37.5u l=0.13u ng=32 ad=7.125p as=7.477p pd=49.66u ps=52.6u ; binary with the bank, weak so the line falls late
xp_fine_6 bank_fine_6 pre_fine_6 vdd vdd sg13_lv_pmos w=65.22u l=0.13u ng=64 ad=12.39p as=12.7p pd=89.54u ps=92.18u ; sets the rise, as the other bits
xn_pad_fine_6 vss pre_fine_6 vss vss sg13_lv_nmos w=0.09u l=0.13u ng=1 ad=0.0306p as=0.0306p pd=0.86u ps=0.86u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_6 vdd pre_fine_6 vdd vdd sg13_lv_pmos w=0.18u l=0.13u ng=1 ad=0.0612p as=0.0612p pd=1.04u ps=1.04u ; gate pad
* fine 7
xn_pre_fine_7 pre_fine_7 fine_7 vss vss sg13_lv_nmos w=2.13u l=0.13u ng=2 ad=0.4047p as=0.7242p pd=2.89u ps=5.62u ; input, 1/30 of the driver
xp_pre_fine_7 pre_fine_7 fine_7 vdd vdd sg13_lv_pmos w=3.41u l=0.13u ng=2 ad=0.6479p as=1.159p pd=4.17u ps=8.18u ; weak, so the line falls late
xn_fine_7 bank_fine_7 pre_fine_7 vss vss sg13_lv_nmos w=73.6u l=0.13u ng=64 ad=13.98p as=14.33p pd=97.92u ps=100.8u ; fine MSB, 152 um2 of channel over twelve bank halves
xp_fine_7 bank_fine_7 pre_fine_7 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=64 ad=24.32p as=24.92p pd=152.3u ps=156.9u ; sets the rise, as the other bits

* COARSE LINES
* coarse 0
xn_pre_coarse_0 pre_coarse_0 coarse_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_coarse_0 pre_coarse_0 coarse_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_coarse_0 bank_coarse_0 pre_coarse_0 vss vss sg13_lv_nmos w=4.3u l=0.13u ng=4 ad=0.817p as=1.139p pd=5.82u ps=8.57u ; binary with the switches, equal fall and rise
xp_coarse_0 bank_coarse_0 pre_coarse_0 vdd vdd sg13_lv_pmos w=6.62u l=0.13u ng=4 ad=1.258p as=1.754p pd=8.14u ps=12.05u ; 1.5 times the nmos, equal edges on the line
xn_pad_coarse_0 vss pre_coarse_0 vss vss sg13_lv_nmos w=5.69u l=0.13u ng=4 ad=1.081p as=1.508p pd=7.21u ps=10.66u ; gate pad, input stage fanout as the wide bits
xp_pad_coarse_0 vdd pre_coarse_0 vdd vdd sg13_lv_pmos w=11.38u l=0.13u ng=8 ad=2.162p as=2.589p pd=14.42u ps=17.87u ; gate pad
* coarse 1
xn_pre_coarse_1 pre_coarse_1 coarse_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_coarse_1 pre_coarse_1 coarse_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_coarse_1 bank_coarse_1 pre_coarse_1 vss vss sg13_lv_nmos w=7.01u l=0.13u ng=4 ad=1.332p as=1.858p pd=8.53u ps=12.63u ; binary with the switches, equal fall and rise
xp_coarse_1 bank_coarse_1 pre_coarse_1 vdd vdd sg13_lv_pmos w=10.78u l=0.13u ng=8 ad=2.048p as=2.452p pd=13.82u ps=17.12u ; 1.5 times the nmos, equal edges on the line
xn_pad_coarse_1 vss pre_coarse_1 vss vss sg13_lv_nmos w=3.61u l=0.13u ng=2 ad=0.6859p as=1.227p pd=4.37u ps=8.58u ; gate pad, input stage fanout as the wide bits
xp_pad_coarse_1 vdd pre_coarse_1 vdd vdd sg13_lv_pmos w=7.22u l=0.13u ng=4 ad=1.372p as=1.913p pd=8.74u ps=12.95u ; gate pad
* coarse 2
xn_pre_coarse_2 pre_coarse_2 coarse_2 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u ; input, 1/30 of the driver
xp_pre_coarse_2 pre_coarse_2 coarse_2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; twice the nmos
xn_coarse_2 bank_coarse_2 pre_coarse_2 vss vss sg13_lv_nmos w=12.43u l=0.13u ng=8 ad=2.362p as=2.828p pd=15.47u ps=19.18u ; binary with the switches, equal fall and rise
xp_coarse_2 bank_coarse_2 pre_coarse_2 vdd vdd sg13_lv_pmos w=19.12u l=0.13u ng=16 ad=3.633p as=3.991p pd=25.2u ps=28.19u ; 1.5 times the nmos, equal edges on the line
* coarse 3
xn_pre_coarse_3 pre_coarse_3 coarse_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; input, 1/30 of the driver
xp_pre_coarse_3 pre_coarse_3 coarse_3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the nmos
xn_coarse_3 bank_coarse_3 pre_coarse_3 vss vss sg13_lv_nmos w=23.27u l=0.13u ng=16 ad=4.421p as=4.858p pd=29.35u ps=32.86u ; binary with the switches, equal fall and rise
xp_coarse_3 bank_coarse_3 pre_coarse_3 vdd vdd sg13_lv_pmos w=35.8u l=0.13u ng=32 ad=6.802p as=7.138p pd=47.96u ps=50.8u ; 1.5 times the nmos, equal edges on the line
xn_pad_coarse_3 vss pre_coarse_3 vss vss sg13_lv_nmos w=0.1u l=0.13u ng=1 ad=0.034p as=0.034p pd=0.88u ps=0.88u ; gate pad, input stage fanout as the wide bits
xp_pad_coarse_3 vdd pre_coarse_3 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u ; gate pad
* coarse 4
xn_pre_coarse_4 pre_coarse_4 coarse_4 vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u ; input, 1/30 of the driver
xp_pre_coarse_4 pre_coarse_4 coarse_4 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u ; twice the nmos
xn_coarse_4 bank_coarse_4 pre_coarse_4 vss vss sg13_lv_nmos w=44.94u l=0.13u ng=32 ad=8.539p as=8.96p pd=57.1u ps=60.51u ; switch gates of twelve bank halves, 62 um2
xp_coarse_4 bank_coarse_4 pre_coarse_4 vdd vdd sg13_lv_pmos w=69.14u l=0.13u ng=64 ad=13.14p as=13.46p pd=93.46u ps=96.22u ; 1.5 times the nmos, equal edges on the line

* DECOUPLING
xc_decouple0 vdd vss cap_cmim w=30u l=30u ; 20 pF in all, some 80 times the fine channel that one node edge swings
xc_decouple1 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple2 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple3 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple4 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple5 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple6 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple7 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple8 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple9 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple10 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple11 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple12 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple13 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple14 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0
xc_decouple15 vdd vss cap_cmim w=30u l=30u ; as xc_decouple0

* ESTIMATED WIRE LOADS
Cw_coarse_0 bank_coarse_0 vss 30f ; one line along six stages
Cw_coarse_1 bank_coarse_1 vss 30f ; as Cw_coarse_0
Cw_coarse_2 bank_coarse_2 vss 30f ; as Cw_coarse_0
Cw_coarse_3 bank_coarse_3 vss 30f ; as Cw_coarse_0
Cw_coarse_4 bank_coarse_4 vss 30f ; as Cw_coarse_0
Cw_fine_0 bank_fine_0 vss 30f ; as Cw_coarse_0
Cw_fine_1 bank_fine_1 vss 30f ; as Cw_coarse_0
Cw_fine_2 bank_fine_2 vss 30f ; as Cw_coarse_0
Cw_fine_3 bank_fine_3 vss 30f ; as Cw_coarse_0
Cw_fine_4 bank_fine_4 vss 30f ; as Cw_coarse_0
Cw_fine_5 bank_fine_5 vss 30f ; as Cw_coarse_0
Cw_fine_6 bank_fine_6 vss 30f ; as Cw_coarse_0
Cw_fine_7 bank_fine_7 vss 30f ; as Cw_coarse_0
.ends code_driver
