.subckt out_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; small input load on the tap, fanout four to the driver
xp1 mid in vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; balanced edges with xn1
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u ; 1 fF more load costs under 0.5 ps at slow
xp2 out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; balanced edges with xn2
Cw_mid mid vss 1f ; estimated wire load
Cw_out out vss 3f ; estimated wire load
.ends out_buffer
