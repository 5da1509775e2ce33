.subckt delay_stage in out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss

* FIRST HALF (in to mid)
xna mid in vss vss sg13_lv_nmos w=20u l=0.34u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 2 mA peak at slow, long channel for flicker noise and fixed load
xpa mid in vdd vdd sg13_lv_pmos w=50u l=0.34u ng=20 ad=9.5p as=10.25p pd=57.6u ps=63.2u ; same peak current as the nmos at slow

* coarse bank, half a
xsa0 ca0 coarse_0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; width follows the cap so every bit has the same RC
xsa1 ca1 coarse_1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; binary
xsa2 ca2 coarse_2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; binary
xsa3 ca3 coarse_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u ; binary
xsa4 ca4 coarse_4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u ; binary
xca0 mid ca0 cap_cmim w=5.4u l=5.4u ; 44 fF, half of a 20 ps coarse step
xca1 mid ca1 cap_cmim w=5.4u l=10.8u ; binary
xca2 mid ca2 cap_cmim w=10.8u l=10.8u ; binary
xca3 mid ca3 cap_cmim w=10.8u l=21.6u ; binary
xca4 mid ca4 cap_cmim w=21.6u l=21.6u ; binary

* fine bank, half a
xfa0 fine_0 mid fine_0 vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half of a 0.24 ps stage step
xfa1 fine_1 mid fine_1 vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary
xfa2 fine_2 mid fine_2 vdd sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; binary
xfa3 fine_3 mid fine_3 vdd sg13_lv_pmos w=4u l=0.2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; binary
xfa4 fine_4 mid fine_4 vdd sg13_lv_pmos w=8u l=0.2u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; binary
xfa5 fine_5 mid fine_5 vdd sg13_lv_pmos w=16u l=0.2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u ; binary
xfa6 fine_6 mid fine_6 vdd sg13_lv_pmos w=32u l=0.2u ng=32 ad=6.08p as=6.38p pd=44.16u ps=46.76u ; binary
xfa7 fine_7 mid fine_7 vdd sg13_lv_pmos w=64u l=0.2u ng=64 ad=12.16p as=12.46p pd=88.32u ps=90.92u ; binary

* The tap carries an output buffer, a sense buffer and a detector input that mid lacks.
* These gates copy that load so both halves see the same capacitance.
xdn vss mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; nmos gates of the three tap loads
xdp vdd mid vdd vdd sg13_lv_pmos w=4.74u l=0.13u ng=2 ad=0.9006p as=1.612p pd=5.5u ps=10.84u ; pmos gates of the three tap loads
Cw_mid mid vss 10f ; estimated wire load

* SECOND HALF (mid to out)
xnb out mid vss vss sg13_lv_nmos w=20u l=0.34u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; as xna
xpb out mid vdd vdd sg13_lv_pmos w=50u l=0.34u ng=20 ad=9.5p as=10.25p pd=57.6u ps=63.2u ; as xpa

* coarse bank, half b
xsb0 cb0 coarse_0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xsa0
xsb1 cb1 coarse_1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; binary
xsb2 cb2 coarse_2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; binary
xsb3 cb3 coarse_3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u ; binary
xsb4 cb4 coarse_4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u ; binary
xcb0 out cb0 cap_cmim w=5.4u l=5.4u ; as xca0
xcb1 out cb1 cap_cmim w=5.4u l=10.8u ; binary
xcb2 out cb2 cap_cmim w=10.8u l=10.8u ; binary
xcb3 out cb3 cap_cmim w=10.8u l=21.6u ; binary
xcb4 out cb4 cap_cmim w=21.6u l=21.6u ; binary

* fine bank, half b
xfb0 fine_0 out fine_0 vdd sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xfa0
xfb1 fine_1 out fine_1 vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; binary
xfb2 fine_2 out fine_2 vdd sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; binary
xfb3 fine_3 out fine_3 vdd sg13_lv_pmos w=4u l=0.2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; binary
xfb4 fine_4 out fine_4 vdd sg13_lv_pmos w=8u l=0.2u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u ; binary
xfb5 fine_5 out fine_5 vdd sg13_lv_pmos w=16u l=0.2u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u ; binary
xfb6 fine_6 out fine_6 vdd sg13_lv_pmos w=32u l=0.2u ng=32 ad=6.08p as=6.38p pd=44.16u ps=46.76u ; binary
xfb7 fine_7 out fine_7 vdd sg13_lv_pmos w=64u l=0.2u ng=64 ad=12.16p as=12.46p pd=88.32u ps=90.92u ; binary
Cw_out out vss 10f ; estimated wire load
.ends delay_stage
