.subckt out_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; small load on the tap, a quarter of the output inverter
xp1 mid in vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u ; equal rise and fall delay through the pair
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 1 fF more load costs under 0.5 ps at slow
xp2 out mid vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u ; equal rise and fall delay through the pair
Cw_mid mid vss 1f ; estimated wire load
Cw_out out vss 3f ; estimated wire load
.ends out_buffer
