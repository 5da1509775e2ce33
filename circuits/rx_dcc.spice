.subckt rx_dcc clk_in out dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd vss

* REFERENCE
Xmp_ref vbn vss vdd vdd sg13_lv_pmos w=0.94u l=2u ng=1 ad=3.196e-13 as=3.196e-13 pd=2.56u ps=2.56u ; long channel, sets about 15 uA at typ
Xmn_ref vbn vbn vss vss sg13_lv_nmos w=36u l=2.4u ng=240 ad=6.145e-12 as=6.145e-12 pd=118.09u ps=118.09u ; 240 unit fingers, so each leg mirrors it by finger count and vbn recovers from a code change in a few ns

* PU CURRENT DAC
Xmn_pu0 ppu dcc_pu_0 spu0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; switch, fingers match its leg
Xmc_pu0 spu0 vbn vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; 1 unit fingers of the reference diode
Xmn_pu1 ppu dcc_pu_1 spu1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; switch, fingers match its leg
Xmc_pu1 spu1 vbn vss vss sg13_lv_nmos w=0.3u l=2.4u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; 2 unit fingers of the reference diode
Xmn_pu2 ppu dcc_pu_2 spu2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; switch, fingers match its leg
Xmc_pu2 spu2 vbn vss vss sg13_lv_nmos w=0.6u l=2.4u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; 4 unit fingers of the reference diode
Xmn_pu3 ppu dcc_pu_3 spu3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; switch, fingers match its leg
Xmc_pu3 spu3 vbn vss vss sg13_lv_nmos w=1.2u l=2.4u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; 8 unit fingers of the reference diode
Xmn_pu4 ppu dcc_pu_4 spu4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; switch, fingers match its leg
Xmc_pu4 spu4 vbn vss vss sg13_lv_nmos w=2.4u l=2.4u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; 16 unit fingers of the reference diode
Xmn_pu5 ppu dcc_pu_5 spu5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; switch, fingers match its leg
Xmc_pu5 spu5 vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; 32 unit fingers of the reference diode
Xmn_pu6 ppu dcc_pu_6 spu6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; switch, fingers match its leg
Xmc_pu6 spu6 vbn vss vss sg13_lv_nmos w=9.6u l=2.4u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; 64 unit fingers of the reference diode
Xmc_pu_bleed ppu vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the diode biased, so a code change settles in a few nanoseconds
Xmp_pu ppu ppu vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode, low Vsg keeps every leg saturated at full scale

* PD CURRENT DAC
Xmn_pd0 ppd dcc_pd_0 spd0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; switch, fingers match its leg
Xmc_pd0 spd0 vbn vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; 1 unit fingers of the reference diode
Xmn_pd1 ppd dcc_pd_1 spd1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; switch, fingers match its leg
Xmc_pd1 spd1 vbn vss vss sg13_lv_nmos w=0.3u l=2.4u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; 2 unit fingers of the reference diode
Xmn_pd2 ppd dcc_pd_2 spd2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; switch, fingers match its leg
Xmc_pd2 spd2 vbn vss vss sg13_lv_nmos w=0.6u l=2.4u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; 4 unit fingers of the reference diode
Xmn_pd3 ppd dcc_pd_3 spd3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; switch, fingers match its leg
Xmc_pd3 spd3 vbn vss vss sg13_lv_nmos w=1.2u l=2.4u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; 8 unit fingers of the reference diode
Xmn_pd4 ppd dcc_pd_4 spd4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; switch, fingers match its leg
Xmc_pd4 spd4 vbn vss vss sg13_lv_nmos w=2.4u l=2.4u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; 16 unit fingers of the reference diode
Xmn_pd5 ppd dcc_pd_5 spd5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; switch, fingers match its leg
Xmc_pd5 spd5 vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; 32 unit fingers of the reference diode
Xmn_pd6 ppd dcc_pd_6 spd6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; switch, fingers match its leg
Xmc_pd6 spd6 vbn vss vss sg13_lv_nmos w=9.6u l=2.4u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; 64 unit fingers of the reference diode
Xmc_pd_bleed ppd vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the diode biased, so a code change settles in a few nanoseconds
Xmp_pd ppd ppd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode, low Vsg keeps every leg saturated at full scale

* STARVING BIAS
* A duty code adds current to one starving mirror and takes a smaller share from the other.
* The speed-up alone would compress the shift at high codes and the slow-down alone would
* expand it, so together they keep the step nearly even across the code.
Xmp_base_za za vss vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; base current, about 8 uA at typ
Xmp_add_za za ppu vdd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1 ad=2.38e-13 as=2.38e-13 pd=2.08u ps=2.08u ; adds 0.7 of the pu DAC current
Xmn_za za za vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode of the rising-path starving mirror
Xmp_cpy_pd npd ppd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; copy of the pd DAC current
Xmn_cpy_pd npd npd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode for the steal mirror
Xmn_steal_za za npd vss vss sg13_lv_nmos w=0.38u l=0.5u ng=1 ad=1.292e-13 as=1.292e-13 pd=1.44u ps=1.44u ; takes 0.38 of the pd DAC current
Xmp_base_zb zb vss vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; base current, about 8 uA at typ
Xmp_add_zb zb ppd vdd vdd sg13_lv_pmos w=0.9u l=0.5u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u ; adds 0.9 of the pd DAC current
Xmn_zb zb zb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode of the falling-path starving mirror
Xmp_cpy_pu npu ppu vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; copy of the pu DAC current
Xmn_cpy_pu npu npu vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode for the steal mirror
Xmn_steal_zb zb npu vss vss sg13_lv_nmos w=0.45u l=0.5u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; takes 0.45 of the pu DAC current

* BIAS DECOUPLING
* The starving gates take a kick through Cgd on every edge, so za and zb are held by capacitors.
Xc_za za vss cap_cmim w=12u l=12u ; cuts the kick on za from about 100 mV to 25 mV
Xc_zb zb vss cap_cmim w=12u l=12u ; cuts the kick on zb from about 100 mV to 25 mV

* RISING PATH
* The pull-down of a is starved, so the ramp on a sets when out rises.
Xmp_a a clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; restores a quickly before the next ramp
Xmn_a a clk_in ta vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; switch only, the current is set below it
Xmn_sa ta za vss vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=2.89e-12 as=2.89e-12 pd=22.78u ps=22.78u ; x16 of the za diode
Xmc_a vss a vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; gate capacitor, spreads less over corners than cap_cmim

* FALLING PATH
* The pull-down of b is starved, so the ramp on b sets when out falls.
Xmp_b b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; strong, so b rises once a is a PMOS threshold below vdd
Xmn_b b a tb vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; switch only, the current is set below it
Xmn_sb tb zb vss vss sg13_lv_nmos w=13u l=0.5u ng=13 ad=2.38e-12 as=2.38e-12 pd=18.76u ps=18.76u ; x13 of the zb diode
Xmc_b vss b vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; gate capacitor, spreads less over corners than cap_cmim

* OUTPUT
Xmp_c c b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; strong, so c rises once b is a PMOS threshold below vdd
Xmn_c c b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; weak, limits crowbar while b ramps and centres the duty at code 0
Xmp_d d c vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=7.65e-13 as=7.65e-13 pd=5.52u ps=5.52u ; taper of about three to the delay stage input
Xmn_d d c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u
Xmp_e e d vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=2.125e-12 as=2.125e-12 pd=14.2u ps=14.2u
Xmn_e e d vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=1.275e-12 as=1.275e-12 pd=8.52u ps=8.52u
Xmp_f out e vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 ad=5.78e-12 as=5.78e-12 pd=39.78u ps=39.78u ; drives the 0.3 pF delay stage input with 50 ps edges
Xmn_f out e vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.06e-12 as=3.06e-12 pd=21.06u ps=21.06u

* WIRES
Cw_a a vss 2f ; estimated wire load
Cw_b b vss 2f ; estimated wire load
Cw_c c vss 1f ; estimated wire load
Cw_e e vss 2f ; estimated wire load
.ends rx_dcc
