.subckt bbpd ref fb clk_ret up vdd vss

* RESET
* One shared signal resets both sides while ref and fb are both low. A decision then
* holds until both inputs have fallen, and the arbiter never passes through the
* opposite state. Being common to both sides, the reset adds no offset.
Xmn_bl1 both_low ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; NOR, equal load on ref and fb
Xmn_bl2 both_low fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; NOR, equal load on ref and fb
Xmp_bl1 bl_p ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; NOR series pair
Xmp_bl2 both_low fb bl_p vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; NOR series pair
Xmp_bl3 bl_p2 fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; mirror pair, ref and fb see the same stack
Xmp_bl4 both_low ref bl_p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; mirror pair, ref and fb see the same stack
Xmn_ah any_high both_low vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u ; drives both reset devices
Xmp_ah any_high both_low vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; drives both reset devices

* ARBITER LATCH
Xmn_in q ref nq vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=2.38e-12 as=2.38e-12 pd=16.38u ps=16.38u ; input device, area for matching on slow tap edges
Xmn_cross nq qb vss vss sg13_lv_nmos w=12u l=0.25u ng=4 ad=2.55e-12 as=2.55e-12 pd=16.7u ps=16.7u ; cross-coupled, fast regeneration
Xmp_reset q any_high vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 ad=1.53e-12 as=1.53e-12 pd=10.02u ps=10.02u ; recharges q within the low phase at slow
Xmp_cross q qb vdd vdd sg13_lv_pmos w=6u l=0.25u ng=2 ad=1.53e-12 as=1.53e-12 pd=10.02u ps=10.02u ; holds the losing side high
Xmn_inb qb fb nqb vss sg13_lv_nmos w=12u l=0.3u ng=6 ad=2.38e-12 as=2.38e-12 pd=16.38u ps=16.38u ; as mn_in
Xmn_crossb nqb q vss vss sg13_lv_nmos w=12u l=0.25u ng=4 ad=2.55e-12 as=2.55e-12 pd=16.7u ps=16.7u ; as mn_cross
Xmp_resetb qb any_high vdd vdd sg13_lv_pmos w=6u l=0.2u ng=2 ad=1.53e-12 as=1.53e-12 pd=10.02u ps=10.02u ; as mp_reset
Xmp_crossb qb q vdd vdd sg13_lv_pmos w=6u l=0.25u ng=2 ad=1.53e-12 as=1.53e-12 pd=10.02u ps=10.02u ; as mp_cross

* LATCH BUFFERS
* Inverters isolate the arbiter from the hold latch, whose input load would otherwise
* depend on the previous decision and give the detector a memory.
Xmn_iq qi q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; small, equal load on q and qb
Xmp_iq qi q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; small, equal load on q and qb
Xmn_iqb qbi qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; small, equal load on q and qb
Xmp_iqb qbi qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; small, equal load on q and qb

* HOLD LATCH
* NOR latch, idle while both buffers are low. It keeps the decision through the
* arbiter's reset, so the retiming edge half a period later never meets a reset.
Xmn_hu1 u qi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; small NOR, equal on both sides
Xmn_hu2 u ub vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; small NOR, equal on both sides
Xmp_hu1 pu ub vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series pair, wider
Xmp_hu2 u qi pu vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; series pair, wider
Xmn_hb1 ub qbi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; mirror of the u side
Xmn_hb2 ub u vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; mirror of the u side
Xmp_hb1 pub u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; mirror of the u side
Xmp_hb2 ub qbi pub vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; mirror of the u side

* DUMMY FLOP INPUT ON UB
Xmp_dummy vdd ub vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; matches the retiming flop input on u
Xmn_dummy vss ub vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; matches the retiming flop input on u

* RETIMING FLOP ON CLK_RET
Xmp_s1a s1a u vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage, min
Xmp_s1b x clk_ret s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; TSPC input stage, min
Xmn_s1 x u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; TSPC input stage, min
Xmp_s2 y clk_ret vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; precharge
Xmn_s2a y x s2b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmn_s2b s2b clk_ret vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; evaluate stack
Xmp_s3 o y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; output stage
Xmn_s3a o clk_ret s3b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; output stack
Xmn_s3b s3b y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; output stack
Xmp_out up o vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; drives the controller input
Xmn_out up o vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u ; drives the controller input
* Weak feedback keeps o static when clk_ret stops.
Xmp_keep o up vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it
Xmn_keep o up vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; weak keeper, stage 3 overrides it

* ESTIMATED WIRE LOADS
Cw_q q vss 0.3f ; estimated wire load
Cw_qb qb vss 0.3f ; estimated wire load
Cw_qi qi vss 0.3f ; estimated wire load
Cw_qbi qbi vss 0.3f ; estimated wire load
Cw_u u vss 0.3f ; estimated wire load
Cw_ub ub vss 0.3f ; estimated wire load
Cw_any_high any_high vss 0.3f ; estimated wire load
.ends bbpd
