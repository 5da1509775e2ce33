.subckt bias en vmid vdd vss

* ENABLE
Xmp_inv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
Xmn_inv enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* DIVIDER
* vmid sits 0.25 % of vdd below vdd/2. The averager reads the sense buffer's mean level, which
* lies about 0.14 % below its crossing duty (edge shape), and its first rsil section settles about
* 1 mV low, so an exact vdd/2 would leave the serializer outputs about 0.29 % above 50 % at typ.
* Both switches are wide, so the ratio alone sets vmid at every corner.
Xmp_top top enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.59e-12 as=4.59e-12 pd=30.24u ps=30.24u ; its drop is small beside 16 kohm
Xr_top top vmid vss rsil w=0.5u l=114.3u b=9 ; 16 kohm, about 39 uA through the divider at typ
Xr_bottom vmid bottom vss rsil w=0.5u l=113.16u b=9 ; 0.990 of the upper leg, so vmid is 0.4975 of vdd
Xmn_bottom bottom en vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=2.125e-12 as=2.125e-12 pd=15.36u ps=15.36u ; drop about equal to the PMOS switch

* FILTER
* Split between the rails so that vmid follows vdd/2 through supply noise, as the averager does.
* The total of 0.7 pF behind 8 kohm matches the averager output, so the comparator's kickback
* moves both inputs alike instead of adding an offset that chopping cannot remove.
Xc_vdd vdd vmid cap_cmim w=15.3u l=15.3u ; 0.35 pF
Xc_vss vmid vss cap_cmim w=15.3u l=15.3u ; 0.35 pF

.ends bias
