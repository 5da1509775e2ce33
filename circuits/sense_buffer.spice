.subckt sense_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u ; kit inverter size, least load on the tap
xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u ; kit inverter size
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u ; drives the 30 fF averager input with sharp edges
xp2 out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; balanced edges with xn2
Cw_mid mid vss 1f ; estimated wire load
Cw_out out vss 3f ; estimated wire load
.ends sense_buffer
