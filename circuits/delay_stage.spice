.subckt delay_stage in out coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 vdd vss

* FIRST HALF (in to mid)
xna mid in vss vss sg13_lv_nmos w=17.4u l=0.28u ng=20 ad=3.306p as=3.567p pd=25u ps=27.6u ; 2 mA peak at slow, L 0.28 for 650 MHz at slow on the top-level tap loads
xpa mid in vdd vdd sg13_lv_pmos w=43.5u l=0.28u ng=20 ad=8.265p as=8.918p pd=51.1u ps=56.7u ; same peak current as the nmos at slow

* coarse bank, half a
xsa0 ca0 coarse_0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; width follows the cap so every bit has the same RC
xsa1 ca1 coarse_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; binary
xsa2 ca2 coarse_2 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; binary
xsa3 ca3 coarse_3 vss vss sg13_lv_nmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u ; binary
xsa4 ca4 coarse_4 vss vss sg13_lv_nmos w=40u l=0.13u ng=32 ad=7.6p as=7.975p pd=52.16u ps=55.26u ; binary
xca0 mid ca0 cap_cmim w=5.273u l=5.273u ; 41 fF, half of a 19 ps coarse step, top code between 415 MHz at fast and 3.5 T at slow
xca1 mid ca1 cap_cmim w=5.273u l=10.55u ; binary
xca2 mid ca2 cap_cmim w=10.55u l=10.55u ; binary
xca3 mid ca3 cap_cmim w=10.55u l=21.09u ; binary
xca4 mid ca4 cap_cmim w=21.09u l=21.09u ; binary

* fine bank, half a
xfa0 fine_0 mid fine_0 vdd sg13_lv_pmos w=0.4947u l=0.2u ng=1 ad=0.1682p as=0.1682p pd=1.65u ps=1.65u ; half of a 0.245 ps stage step at typ, near its limit for fine range at slow
xfa1 fine_1 mid fine_1 vdd sg13_lv_pmos w=0.9894u l=0.2u ng=1 ad=0.3364p as=0.3364p pd=2.62u ps=2.62u ; binary
xfa2 fine_2 mid fine_2 vdd sg13_lv_pmos w=1.979u l=0.2u ng=2 ad=0.376p as=0.6728p pd=2.7u ps=5.24u ; binary
xfa3 fine_3 mid fine_3 vdd sg13_lv_pmos w=3.958u l=0.2u ng=4 ad=0.7519p as=1.049p pd=5.4u ps=7.94u ; binary
xfa4 fine_4 mid fine_4 vdd sg13_lv_pmos w=7.915u l=0.2u ng=8 ad=1.503p as=1.8p pd=10.8u ps=13.34u ; binary
xfa5 fine_5 mid fine_5 vdd sg13_lv_pmos w=15.83u l=0.2u ng=16 ad=3.008p as=3.305p pd=21.6u ps=24.14u ; binary
xfa6 fine_6 mid fine_6 vdd sg13_lv_pmos w=31.66u l=0.2u ng=32 ad=6.016p as=6.313p pd=43.2u ps=45.74u ; binary
xfa7 fine_7 mid fine_7 vdd sg13_lv_pmos w=63.32u l=0.2u ng=64 ad=12.04p as=12.33p pd=86.4u ps=88.94u ; binary

* MID-NODE DUMMY
* The tap carries an output buffer, a sense buffer and the detector inputs that mid lacks.
* These gates copy the input devices of those cells, so both halves see the same load.
xdon vss mid vss vss sg13_lv_nmos w=6u l=0.39u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; output buffer first stage, nmos half of its tap share
xdop vdd mid vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=1 ad=3.57p as=3.57p pd=21.68u ps=21.68u ; output buffer first stage, pmos half of its tap share
xdsn vss mid vss vss sg13_lv_nmos w=4.6u l=0.39u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u ; output buffer first stage, the nmos share that was the sense buffer's
xdsp vdd mid vdd vdd sg13_lv_pmos w=7.88u l=0.13u ng=1 ad=2.6792p as=2.6792p pd=16.44u ps=16.44u ; output buffer first stage, the pmos share that was the sense buffer's
xddi vss mid vss vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=4.08p as=4.08p pd=28.08u ps=28.08u ; phase detector input device
xddn vss mid vss vss sg13_lv_nmos w=5.35u l=0.13u ng=1 ad=1.819p as=1.819p pd=11.38u ps=11.38u ; other detector, sampler and divider nmos gates of a tap
xddp vdd mid vdd vdd sg13_lv_pmos w=7.65u l=0.13u ng=2 ad=2.601p as=2.601p pd=16.66u ps=16.66u ; other detector, sampler and divider pmos gates of a tap
Cw_mid mid vss 13f ; as Cw_out, with the sampler and divider clock wires of a tap

* SECOND HALF (mid to out)
xnb out mid vss vss sg13_lv_nmos w=17.4u l=0.28u ng=20 ad=3.306p as=3.567p pd=25u ps=27.6u ; as xna
xpb out mid vdd vdd sg13_lv_pmos w=43.5u l=0.28u ng=20 ad=8.265p as=8.918p pd=51.1u ps=56.7u ; as xpa

* coarse bank, half b
xsb0 cb0 coarse_0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u ; as xsa0
xsb1 cb1 coarse_1 vss vss sg13_lv_nmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u ; binary
xsb2 cb2 coarse_2 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.9p as=2.275p pd=13.04u ps=16.14u ; binary
xsb3 cb3 coarse_3 vss vss sg13_lv_nmos w=20u l=0.13u ng=16 ad=3.8p as=4.175p pd=26.08u ps=29.18u ; binary
xsb4 cb4 coarse_4 vss vss sg13_lv_nmos w=40u l=0.13u ng=32 ad=7.6p as=7.975p pd=52.16u ps=55.26u ; binary
xcb0 out cb0 cap_cmim w=5.273u l=5.273u ; as xca0
xcb1 out cb1 cap_cmim w=5.273u l=10.55u ; binary
xcb2 out cb2 cap_cmim w=10.55u l=10.55u ; binary
xcb3 out cb3 cap_cmim w=10.55u l=21.09u ; binary
xcb4 out cb4 cap_cmim w=21.09u l=21.09u ; binary

* fine bank, half b
xfb0 fine_0 out fine_0 vdd sg13_lv_pmos w=0.4947u l=0.2u ng=1 ad=0.1682p as=0.1682p pd=1.65u ps=1.65u ; as xfa0
xfb1 fine_1 out fine_1 vdd sg13_lv_pmos w=0.9894u l=0.2u ng=1 ad=0.3364p as=0.3364p pd=2.62u ps=2.62u ; binary
xfb2 fine_2 out fine_2 vdd sg13_lv_pmos w=1.979u l=0.2u ng=2 ad=0.376p as=0.6728p pd=2.7u ps=5.24u ; binary
xfb3 fine_3 out fine_3 vdd sg13_lv_pmos w=3.958u l=0.2u ng=4 ad=0.7519p as=1.049p pd=5.4u ps=7.94u ; binary
xfb4 fine_4 out fine_4 vdd sg13_lv_pmos w=7.915u l=0.2u ng=8 ad=1.503p as=1.8p pd=10.8u ps=13.34u ; binary
xfb5 fine_5 out fine_5 vdd sg13_lv_pmos w=15.83u l=0.2u ng=16 ad=3.008p as=3.305p pd=21.6u ps=24.14u ; binary
xfb6 fine_6 out fine_6 vdd sg13_lv_pmos w=31.66u l=0.2u ng=32 ad=6.016p as=6.313p pd=43.2u ps=45.74u ; binary
xfb7 fine_7 out fine_7 vdd sg13_lv_pmos w=63.32u l=0.2u ng=64 ad=12.04p as=12.33p pd=86.4u ps=88.94u ; binary
Cw_out out vss 10f ; estimated wire load
.ends delay_stage
