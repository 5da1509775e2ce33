.subckt sense_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=4.6u l=0.39u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u ; out_buffer scaled by 33/43 in width to its load, so its switching point tracks
xp1 mid in vdd vdd sg13_lv_pmos w=7.88u l=0.13u ng=1 ad=2.6792p as=2.6792p pd=16.44u ps=16.44u ; out_buffer scaled by 33/43 in width, trimmed to track its duty shift
xn2 out mid vss vss sg13_lv_nmos w=6.14u l=0.13u ng=2 ad=1.167p as=2.088p pd=6.9u ps=13.64u ; out_buffer scaled by 33/43
xp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; trimmed so both buffers shift the duty alike at every corner
Cw_mid mid vss 1f ; estimated wire load
Cw_out out vss 3f ; estimated wire load
.ends sense_buffer
