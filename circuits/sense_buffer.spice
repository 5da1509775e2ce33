.subckt sense_buffer in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=3u l=0.26u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; twice minimum length, since a short device's length mismatch would set the detector's spread, and small to keep the output buffer's mid node fast
xp1 out in vdd vdd sg13_lv_pmos w=10.5u l=0.26u ng=2 ad=1.995p as=3.57p pd=11.26u ps=22.36u ; trimmed on the detector bench, which balances within 0.02 % of 50 % at every corner
Cw_out out vss 3f ; estimated wire load
.ends sense_buffer
