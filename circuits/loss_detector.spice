.subckt loss_detector clk clear idle lost vdd vss

* EDGE PULSE
* The timer is emptied through two series devices that are both on for three gate
* delays after each rising clk edge. A clk stuck high leaves the timer running.
Xmn_e1 clk_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size on the receiver output
Xmp_e1 clk_b clk vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min size on the receiver output
Xmn_e2 clk_d clk_b vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel widens the pulse
Xmp_e2 clk_d clk_b vdd vdd sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel widens the pulse
Xmn_e3 clk_db clk_d vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel widens the pulse
Xmp_e3 clk_db clk_d vdd vdd sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; long channel widens the pulse
Xmn_dis1 timer clk dis vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; empties the timer within the pulse
Xmn_dis2 dis clk_db vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; empties the timer within the pulse

* TIMER
Xmp_charge timer vss vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; long channel, a current of about 1 uA
* An inverted NMOS with its gate at vdd holds the timer charge. Unlike the MIM
* capacitor it has no 10% corner spread of its own, which the timeout range cannot spare.
Xmn_cap timer vdd timer vss sg13_lv_nmos w=1.55u l=1.5u ng=1 ad=5.27e-13 as=5.27e-13 pd=3.78u ps=3.78u ; timer capacitor, sets the timeout
Xmn_t1 idle_b timer vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min inverter, its threshold ends the timeout
Xmp_t1 idle_b timer vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; min inverter, its threshold ends the timeout
Xmn_t2 idle idle_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; drives the divider stop input
Xmp_t2 idle idle_b vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u ; drives the divider stop input

* LOST LATCH
* Set while idle is high and cleared by clear only while idle is low, so a clear
* that overlaps a loss leaves lost set.
Xmn_k1 kept idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; NOR, kept = not lost
Xmn_k2 kept lost vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size
Xmp_k1 kept_p idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series stack, wider
Xmp_k2 kept lost kept_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series stack, wider
Xmn_l1 lost clear lost_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; AOI21 on clear and idle_b, then kept
Xmn_l2 lost_n idle_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; series stack, wider
Xmn_l3 lost kept vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; min size
Xmp_l1 lost kept lost_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series stack, wider
Xmp_l2 lost_p clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series stack, wider
Xmp_l3 lost_p idle_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series stack, wider

* ESTIMATED WIRE LOADS
Cw_timer timer vss 0.5f ; estimated wire load
Cw_idle idle vss 2f ; estimated wire load
Cw_lost lost vss 2f ; estimated wire load
.ends loss_detector
