.subckt bias en vmid vdd vss

* ENABLE
Xmp_inv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; drives two switch gates only
Xmn_inv enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; drives two switch gates only

* DIVIDER
* The sense buffer's devices drop part of the supply into the averager's first resistor, and
* their edges are shaped by the same drive, so the averaged level sits below the output's
* crossing duty by an amount that follows those devices over corners. The divider's switches copy
* them at the same gate drive and length, at a quarter of their width.
Xmp_top top enb vdd vdd sg13_lv_pmos w=2.625u l=0.26u ng=1 ad=0.8925p as=0.8925p pd=5.93u ps=5.93u ; a quarter of the sense buffer's pmos
Xr_top top middle vss rsil w=0.5u l=71.4u b=19 ; two averager resistors in one, 20 kohm
Xr_bottom middle bottom vss rsil w=0.5u l=71.4u b=19 ; equal legs, so vmid sits at the middle of the supply
Xmn_bottom bottom en vss vss sg13_lv_nmos w=0.75u l=0.26u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; a quarter of the sense buffer's nmos

* FILTER
* The divider's 10 kohm source and two more sections copy the averager, so the comparator sees
* the same impedance on both inputs from DC to its clock. Its input pumps a small current into
* each input, which then gives the same drop on both.
Xc1 middle vss cap_cmim w=21.6u l=21.6u ; 0.7 pF, as the averager's first node
Xr2 middle n2 vss rsil w=0.5u l=71.4u b=9 ; 10 kohm, as the averager's second section
Xc2 n2 vss cap_cmim w=21.6u l=21.6u ; 0.7 pF
Xr3 n2 vmid vss rsil w=0.5u l=71.4u b=9 ; 10 kohm, as the averager's third section
Xc3 vmid vss cap_cmim w=21.6u l=21.6u ; 0.7 pF, as the averager output

.ends bias
