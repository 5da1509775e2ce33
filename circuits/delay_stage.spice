.subckt delay_stage in out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss

* FIRST HALF (in to mid)
xna mid in vss vss sg13_lv_nmos w=20u l=0.34u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; 2 mA peak at slow, long channel for flicker noise and fixed load
xpa mid in vdd vdd sg13_lv_pmos w=50u l=0.34u ng=20 ad=9.5p as=10.25p pd=57.6u ps=63.2u ; same peak current as the nmos at slow

* coarse bank, half a
xsa0 ca0 coarse_0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; width follows the cap so every bit has the same RC
xsa1 ca1 coarse_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; binary
xsa2 ca2 coarse_2 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; binary
xsa3 ca3 coarse_3 vss vss sg13_lv_nmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u ; binary
xsa4 ca4 coarse_4 vss vss sg13_lv_nmos w=40u l=0.13u ng=32 ad=7.6p as=7.975p pd=52.16u ps=55.26u ; binary
xca0 mid ca0 cap_cmim w=5.3u l=5.3u ; 42 fF, half of a 20 ps coarse step
xca1 mid ca1 cap_cmim w=5.3u l=10.6u ; binary
xca2 mid ca2 cap_cmim w=10.6u l=10.6u ; binary
xca3 mid ca3 cap_cmim w=10.6u l=21.2u ; binary
xca4 mid ca4 cap_cmim w=21.2u l=21.2u ; binary

* fine bank, half a
xfa0 fine_0 mid fine_0 vdd sg13_lv_pmos w=0.485u l=0.2u ng=1 ad=0.1649p as=0.1649p pd=1.65u ps=1.65u ; half of a 0.24 ps stage step
xfa1 fine_1 mid fine_1 vdd sg13_lv_pmos w=0.97u l=0.2u ng=1 ad=0.3298p as=0.3298p pd=2.62u ps=2.62u ; binary
xfa2 fine_2 mid fine_2 vdd sg13_lv_pmos w=1.94u l=0.2u ng=2 ad=0.3686p as=0.6596p pd=2.7u ps=5.24u ; binary
xfa3 fine_3 mid fine_3 vdd sg13_lv_pmos w=3.88u l=0.2u ng=4 ad=0.7372p as=1.028p pd=5.4u ps=7.94u ; binary
xfa4 fine_4 mid fine_4 vdd sg13_lv_pmos w=7.76u l=0.2u ng=8 ad=1.474p as=1.765p pd=10.8u ps=13.34u ; binary
xfa5 fine_5 mid fine_5 vdd sg13_lv_pmos w=15.52u l=0.2u ng=16 ad=2.949p as=3.24p pd=21.6u ps=24.14u ; binary
xfa6 fine_6 mid fine_6 vdd sg13_lv_pmos w=31.04u l=0.2u ng=32 ad=5.898p as=6.189p pd=43.2u ps=45.74u ; binary
xfa7 fine_7 mid fine_7 vdd sg13_lv_pmos w=62.08u l=0.2u ng=64 ad=11.8p as=12.09p pd=86.4u ps=88.94u ; binary

* The tap carries an output buffer, a sense buffer and a detector input that mid lacks.
* These gates copy that load so both halves see the same capacitance.
xdn vss mid vss vss sg13_lv_nmos w=4.275u l=0.13u ng=2 ad=0.8123p as=1.454p pd=5.035u ps=9.91u ; nmos gates of the three tap loads
xdp vdd mid vdd vdd sg13_lv_pmos w=6.864u l=0.13u ng=2 ad=1.304p as=2.334p pd=7.624u ps=15.09u ; pmos gates of the three tap loads
Cw_mid mid vss 10f ; estimated wire load

* SECOND HALF (mid to out)
xnb out mid vss vss sg13_lv_nmos w=20u l=0.34u ng=20 ad=3.8p as=4.1p pd=27.6u ps=30.2u ; as xna
xpb out mid vdd vdd sg13_lv_pmos w=50u l=0.34u ng=20 ad=9.5p as=10.25p pd=57.6u ps=63.2u ; as xpa

* coarse bank, half b
xsb0 cb0 coarse_0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; as xsa0
xsb1 cb1 coarse_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; binary
xsb2 cb2 coarse_2 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; binary
xsb3 cb3 coarse_3 vss vss sg13_lv_nmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u ; binary
xsb4 cb4 coarse_4 vss vss sg13_lv_nmos w=40u l=0.13u ng=32 ad=7.6p as=7.975p pd=52.16u ps=55.26u ; binary
xcb0 out cb0 cap_cmim w=5.3u l=5.3u ; as xca0
xcb1 out cb1 cap_cmim w=5.3u l=10.6u ; binary
xcb2 out cb2 cap_cmim w=10.6u l=10.6u ; binary
xcb3 out cb3 cap_cmim w=10.6u l=21.2u ; binary
xcb4 out cb4 cap_cmim w=21.2u l=21.2u ; binary

* fine bank, half b
xfb0 fine_0 out fine_0 vdd sg13_lv_pmos w=0.485u l=0.2u ng=1 ad=0.1649p as=0.1649p pd=1.65u ps=1.65u ; as xfa0
xfb1 fine_1 out fine_1 vdd sg13_lv_pmos w=0.97u l=0.2u ng=1 ad=0.3298p as=0.3298p pd=2.62u ps=2.62u ; binary
xfb2 fine_2 out fine_2 vdd sg13_lv_pmos w=1.94u l=0.2u ng=2 ad=0.3686p as=0.6596p pd=2.7u ps=5.24u ; binary
xfb3 fine_3 out fine_3 vdd sg13_lv_pmos w=3.88u l=0.2u ng=4 ad=0.7372p as=1.028p pd=5.4u ps=7.94u ; binary
xfb4 fine_4 out fine_4 vdd sg13_lv_pmos w=7.76u l=0.2u ng=8 ad=1.474p as=1.765p pd=10.8u ps=13.34u ; binary
xfb5 fine_5 out fine_5 vdd sg13_lv_pmos w=15.52u l=0.2u ng=16 ad=2.949p as=3.24p pd=21.6u ps=24.14u ; binary
xfb6 fine_6 out fine_6 vdd sg13_lv_pmos w=31.04u l=0.2u ng=32 ad=5.898p as=6.189p pd=43.2u ps=45.74u ; binary
xfb7 fine_7 out fine_7 vdd sg13_lv_pmos w=62.08u l=0.2u ng=64 ad=11.8p as=12.09p pd=86.4u ps=88.94u ; binary
Cw_out out vss 10f ; estimated wire load
.ends delay_stage
