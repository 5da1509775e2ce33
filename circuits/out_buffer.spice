.subckt out_buffer in out mid vdd vss

* FIRST STAGE
* The sense buffer hangs on mid, so this stage's mismatch reaches the clock output and the duty
* detector alike, and the duty loop removes it. It is all the buffer gate that a tap carries, and
* the delay stage's mid-node dummy copies it.
xn1 mid in vss vss sg13_lv_nmos w=10.6u l=0.39u ng=2 ad=2.014p as=3.604p pd=11.36u ps=22.56u ; long for a low threshold spread, because the slow tap edges turn it into phase error
xp1 mid in vdd vdd sg13_lv_pmos w=18.38u l=0.13u ng=2 ad=3.4922p as=6.2492p pd=19.14u ps=38.12u ; equal rise and fall delay against the long nmos, kept short to keep the tap load down

* OUTPUT STAGE
xn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; wider with the heavier mid node, so the output edge stays near 30 ps at typ
xp2 out mid vdd vdd sg13_lv_pmos w=24u l=0.16u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; longer than minimum, since at 0.13 um its length mismatch was the detector's largest share, and wide for equal rise and fall delay

Cw_mid mid vss 2f ; estimated wire load, with the run to the sense buffer
Cw_out out vss 3f ; estimated wire load
.ends out_buffer
