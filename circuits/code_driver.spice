.subckt code_driver coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 bank_coarse_0 bank_coarse_1 bank_coarse_2 bank_coarse_3 bank_coarse_4 bank_fine_0 bank_fine_1 bank_fine_2 bank_fine_3 bank_fine_4 bank_fine_5 bank_fine_6 bank_fine_7 vdd vss

* Every bit has the same two stages with the same fanout, scaled to its line and its wire,
* so the bits of a many-bit change switch together. Small bits get gate pads on the input
* stage instead of a smaller input device.

* FINE LINES
* A fine cap holds its channel only while its line is within a threshold of vdd, so lines
* that cross at mid-supply leave both caps off for a moment and pull the edges in flight
* early (10 ps at typical, 600 MHz, fine 127 to 128). Each fine line therefore falls
* about 60 ps after it would rise.
* fine 0
xn_pre_fine_0 pre_fine_0 fine_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_0 pre_fine_0 fine_0 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_0 bank_fine_0 pre_fine_0 vss vss sg13_lv_nmos w=0.99u l=0.13u ng=1 ad=0.3366p as=0.3366p pd=2.66u ps=2.66u ; binary with the bank, weak so the line falls late
xp_fine_0 bank_fine_0 pre_fine_0 vdd vdd sg13_lv_pmos w=1.72u l=0.13u ng=1 ad=0.5848p as=0.5848p pd=4.12u ps=4.12u ; sets the rise, as the other bits
xn_pad_fine_0 vss pre_fine_0 vss vss sg13_lv_nmos w=3.64u l=0.13u ng=2 ad=0.6916p as=1.238p pd=4.4u ps=8.64u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_0 vdd pre_fine_0 vdd vdd sg13_lv_pmos w=7.28u l=0.13u ng=4 ad=1.383p as=1.929p pd=8.8u ps=13.04u ; gate pad
* fine 1
xn_pre_fine_1 pre_fine_1 fine_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_1 pre_fine_1 fine_1 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_1 bank_fine_1 pre_fine_1 vss vss sg13_lv_nmos w=1.26u l=0.13u ng=1 ad=0.4284p as=0.4284p pd=3.2u ps=3.2u ; binary with the bank, weak so the line falls late
xp_fine_1 bank_fine_1 pre_fine_1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u ; sets the rise, as the other bits
xn_pad_fine_1 vss pre_fine_1 vss vss sg13_lv_nmos w=3.4u l=0.13u ng=2 ad=0.646p as=1.156p pd=4.16u ps=8.16u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_1 vdd pre_fine_1 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 ad=1.292p as=1.802p pd=8.32u ps=12.32u ; gate pad
* fine 2
xn_pre_fine_2 pre_fine_2 fine_2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_2 pre_fine_2 fine_2 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_2 bank_fine_2 pre_fine_2 vss vss sg13_lv_nmos w=1.83u l=0.13u ng=1 ad=0.6222p as=0.6222p pd=4.34u ps=4.34u ; binary with the bank, weak so the line falls late
xp_fine_2 bank_fine_2 pre_fine_2 vdd vdd sg13_lv_pmos w=3.18u l=0.13u ng=2 ad=0.6042p as=1.081p pd=3.94u ps=7.72u ; sets the rise, as the other bits
xn_pad_fine_2 vss pre_fine_2 vss vss sg13_lv_nmos w=2.91u l=0.13u ng=2 ad=0.5529p as=0.9894p pd=3.67u ps=7.18u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_2 vdd pre_fine_2 vdd vdd sg13_lv_pmos w=5.82u l=0.13u ng=4 ad=1.106p as=1.542p pd=7.34u ps=10.85u ; gate pad
* fine 3
xn_pre_fine_3 pre_fine_3 fine_3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_3 pre_fine_3 fine_3 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_3 bank_fine_3 pre_fine_3 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 ad=0.5624p as=1.006p pd=3.72u ps=7.28u ; binary with the bank, weak so the line falls late
xp_fine_3 bank_fine_3 pre_fine_3 vdd vdd sg13_lv_pmos w=5.14u l=0.13u ng=4 ad=0.9766p as=1.362p pd=6.66u ps=9.83u ; sets the rise, as the other bits
xn_pad_fine_3 vss pre_fine_3 vss vss sg13_lv_nmos w=1.93u l=0.13u ng=1 ad=0.6562p as=0.6562p pd=4.54u ps=4.54u ; gate pad, input stage fanout as the wide bits
xp_pad_fine_3 vdd pre_fine_3 vdd vdd sg13_lv_pmos w=3.86u l=0.13u ng=2 ad=0.7334p as=1.312p pd=4.62u ps=9.08u ; gate pad
* fine 4
xn_pre_fine_4 pre_fine_4 fine_4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_fine_4 pre_fine_4 fine_4 vdd vdd sg13_lv_pmos w=0.48u l=0.13u ng=1 ad=0.1632p as=0.1632p pd=1.64u ps=1.64u ; weak, so the line falls late
xn_fine_4 bank_fine_4 pre_fine_4 vss vss sg13_lv_nmos w=5.22u l=0.13u ng=4 ad=0.9918p as=1.383p pd=6.74u ps=9.95u ; binary with the bank, weak so the line falls late
xp_fine_4 bank_fine_4 pre_fine_4 vdd vdd sg13_lv_pmos w=9.08u l=0.13u ng=8 ad=1.725p as=2.066p pd=12.12u ps=14.99u ; sets the rise, as the other bits
* fine 5
xn_pre_fine_5 pre_fine_5 fine_5 vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u ; input, a fifteenth of the driver
xp_pre_fine_5 pre_fine_5 fine_5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u ; weak, so the line falls late
xn_fine_5 bank_fine_5 pre_fine_5 vss vss sg13_lv_nmos w=9.73u l=0.13u ng=8 ad=1.849p as=2.214p pd=12.77u ps=15.8u ; binary with the bank, weak so the line falls late
xp_fine_5 bank_fine_5 pre_fine_5 vdd vdd sg13_lv_pmos w=16.92u l=0.13u ng=16 ad=3.215p as=3.532p pd=23u ps=25.71u ; sets the rise, as the other bits
* fine 6
xn_pre_fine_6 pre_fine_6 fine_6 vss vss sg13_lv_nmos w=1.09u l=0.13u ng=1 ad=0.3706p as=0.3706p pd=2.86u ps=2.86u ; input, a fifteenth of the driver
xp_pre_fine_6 pre_fine_6 fine_6 vdd vdd sg13_lv_pmos w=1.74u l=0.13u ng=1 ad=0.5916p as=0.5916p pd=4.16u ps=4.16u ; weak, so the line falls late
xn_fine_6 bank_fine_6 pre_fine_6 vss vss sg13_lv_nmos w=18.76u l=0.13u ng=16 ad=3.564p as=3.916p pd=24.84u ps=27.79u ; binary with the bank, weak so the line falls late
xp_fine_6 bank_fine_6 pre_fine_6 vdd vdd sg13_lv_pmos w=32.62u l=0.13u ng=32 ad=6.198p as=6.504p pd=44.78u ps=47.42u ; sets the rise, as the other bits
* fine 7
xn_pre_fine_7 pre_fine_7 fine_7 vss vss sg13_lv_nmos w=2.13u l=0.13u ng=2 ad=0.4047p as=0.7242p pd=2.89u ps=5.62u ; input, a fifteenth of the driver
xp_pre_fine_7 pre_fine_7 fine_7 vdd vdd sg13_lv_pmos w=3.41u l=0.13u ng=2 ad=0.6479p as=1.159p pd=4.17u ps=8.18u ; weak, so the line falls late
xn_fine_7 bank_fine_7 pre_fine_7 vss vss sg13_lv_nmos w=36.8u l=0.13u ng=32 ad=6.992p as=7.337p pd=48.96u ps=51.86u ; fine MSB, about 2.5 pF of channel over twelve bank halves
xp_fine_7 bank_fine_7 pre_fine_7 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32 ad=12.16p as=12.76p pd=76.16u ps=80.76u ; sets the rise, as the other bits

* COARSE LINES
* coarse 0
xn_pre_coarse_0 pre_coarse_0 coarse_0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_coarse_0 pre_coarse_0 coarse_0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_coarse_0 bank_coarse_0 pre_coarse_0 vss vss sg13_lv_nmos w=2.16u l=0.13u ng=2 ad=0.4104p as=0.7344p pd=2.92u ps=5.68u ; binary with the switches, equal fall and rise
xp_coarse_0 bank_coarse_0 pre_coarse_0 vdd vdd sg13_lv_pmos w=3.32u l=0.13u ng=2 ad=0.6308p as=1.129p pd=4.08u ps=8u ; twice the nmos
xn_pad_coarse_0 vss pre_coarse_0 vss vss sg13_lv_nmos w=2.84u l=0.13u ng=2 ad=0.5396p as=0.9656p pd=3.6u ps=7.04u ; gate pad, input stage fanout as the wide bits
xp_pad_coarse_0 vdd pre_coarse_0 vdd vdd sg13_lv_pmos w=5.68u l=0.13u ng=4 ad=1.079p as=1.505p pd=7.2u ps=10.64u ; gate pad
* coarse 1
xn_pre_coarse_1 pre_coarse_1 coarse_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; input, min
xp_pre_coarse_1 pre_coarse_1 coarse_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the nmos
xn_coarse_1 bank_coarse_1 pre_coarse_1 vss vss sg13_lv_nmos w=3.51u l=0.13u ng=2 ad=0.6669p as=1.193p pd=4.27u ps=8.38u ; binary with the switches, equal fall and rise
xp_coarse_1 bank_coarse_1 pre_coarse_1 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=4 ad=1.026p as=1.431p pd=6.92u ps=10.22u ; twice the nmos
xn_pad_coarse_1 vss pre_coarse_1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u ; gate pad, input stage fanout as the wide bits
xp_pad_coarse_1 vdd pre_coarse_1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.684p as=1.224p pd=4.36u ps=8.56u ; gate pad
* coarse 2
xn_pre_coarse_2 pre_coarse_2 coarse_2 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u ; input, a fifteenth of the driver
xp_pre_coarse_2 pre_coarse_2 coarse_2 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u ; twice the nmos
xn_coarse_2 bank_coarse_2 pre_coarse_2 vss vss sg13_lv_nmos w=6.21u l=0.13u ng=4 ad=1.18p as=1.646p pd=7.73u ps=11.44u ; binary with the switches, equal fall and rise
xp_coarse_2 bank_coarse_2 pre_coarse_2 vdd vdd sg13_lv_pmos w=9.56u l=0.13u ng=8 ad=1.816p as=2.175p pd=12.6u ps=15.59u ; twice the nmos
* coarse 3
xn_pre_coarse_3 pre_coarse_3 coarse_3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; input, a fifteenth of the driver
xp_pre_coarse_3 pre_coarse_3 coarse_3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; twice the nmos
xn_coarse_3 bank_coarse_3 pre_coarse_3 vss vss sg13_lv_nmos w=11.63u l=0.13u ng=8 ad=2.21p as=2.646p pd=14.67u ps=18.18u ; binary with the switches, equal fall and rise
xp_coarse_3 bank_coarse_3 pre_coarse_3 vdd vdd sg13_lv_pmos w=17.9u l=0.13u ng=16 ad=3.401p as=3.737p pd=23.98u ps=26.82u ; twice the nmos
* coarse 4
xn_pre_coarse_4 pre_coarse_4 coarse_4 vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u ; input, a fifteenth of the driver
xp_pre_coarse_4 pre_coarse_4 coarse_4 vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=2 ad=0.437p as=0.782p pd=3.06u ps=5.96u ; twice the nmos
xn_coarse_4 bank_coarse_4 pre_coarse_4 vss vss sg13_lv_nmos w=22.48u l=0.13u ng=16 ad=4.271p as=4.693p pd=28.56u ps=31.97u ; switch gates of twelve bank halves, about 0.9 pF
xp_coarse_4 bank_coarse_4 pre_coarse_4 vdd vdd sg13_lv_pmos w=34.58u l=0.13u ng=32 ad=6.57p as=6.894p pd=46.74u ps=49.5u ; twice the nmos

* DECOUPLING
xc_decouple0 vdd vss cap_cmim w=30u l=30u ; 20 pF in all, an edge's channel charge at fine 255 moves it by about 15 mV
xc_decouple1 vdd vss cap_cmim w=30u l=30u
xc_decouple2 vdd vss cap_cmim w=30u l=30u
xc_decouple3 vdd vss cap_cmim w=30u l=30u
xc_decouple4 vdd vss cap_cmim w=30u l=30u
xc_decouple5 vdd vss cap_cmim w=30u l=30u
xc_decouple6 vdd vss cap_cmim w=30u l=30u
xc_decouple7 vdd vss cap_cmim w=30u l=30u
xc_decouple8 vdd vss cap_cmim w=30u l=30u
xc_decouple9 vdd vss cap_cmim w=30u l=30u
xc_decouple10 vdd vss cap_cmim w=30u l=30u
xc_decouple11 vdd vss cap_cmim w=30u l=30u
xc_decouple12 vdd vss cap_cmim w=30u l=30u
xc_decouple13 vdd vss cap_cmim w=30u l=30u
xc_decouple14 vdd vss cap_cmim w=30u l=30u
xc_decouple15 vdd vss cap_cmim w=30u l=30u

* ESTIMATED WIRE LOADS
Cw_coarse_0 bank_coarse_0 vss 30f ; one line along six stages
Cw_coarse_1 bank_coarse_1 vss 30f
Cw_coarse_2 bank_coarse_2 vss 30f
Cw_coarse_3 bank_coarse_3 vss 30f
Cw_coarse_4 bank_coarse_4 vss 30f
Cw_fine_0 bank_fine_0 vss 30f
Cw_fine_1 bank_fine_1 vss 30f
Cw_fine_2 bank_fine_2 vss 30f
Cw_fine_3 bank_fine_3 vss 30f
Cw_fine_4 bank_fine_4 vss 30f
Cw_fine_5 bank_fine_5 vss 30f
Cw_fine_6 bank_fine_6 vss 30f
Cw_fine_7 bank_fine_7 vss 30f
.ends code_driver
