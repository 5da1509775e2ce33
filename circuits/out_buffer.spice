.subckt out_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=6u l=0.39u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; nine times the gate area of 2/0.13 for a third of the threshold spread, because the slow tap edges turn it into phase error
xp1 mid in vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=1 ad=3.57p as=3.57p pd=21.68u ps=21.68u ; equal rise and fall delay against the long nmos, kept short to keep the tap load down
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 1 fF more load costs under 0.5 ps at slow
xp2 out mid vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u ; equal rise and fall delay through the pair
Cw_mid mid vss 1f ; estimated wire load
Cw_out out vss 3f ; estimated wire load
.ends out_buffer
