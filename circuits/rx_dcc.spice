.subckt rx_dcc clk_in out dcc_pu_0 dcc_pu_1 dcc_pu_2 dcc_pu_3 dcc_pu_4 dcc_pu_5 dcc_pu_6 dcc_pd_0 dcc_pd_1 dcc_pd_2 dcc_pd_3 dcc_pd_4 dcc_pd_5 dcc_pd_6 vdd vss

* REFERENCE
Xmp_ref vbn vss vdd vdd sg13_lv_pmos w=3.76u l=2u ng=4 ad=7.99e-13 as=7.99e-13 pd=6.4u ps=6.4u ; long channel, about 60 uA at typ, so the unit leg's current is large against switch charge
Xmn_ref vbn vbn vss vss sg13_lv_nmos w=36u l=2.4u ng=240 ad=6.145e-12 as=6.145e-12 pd=118.09u ps=118.09u ; 240 unit fingers, so each leg mirrors it by finger count

* PU CURRENT DAC
* Every leg conducts at every code and is steered between ppu and the dump node dpu, which
* is held at the voltage of ppu, so a code change neither stops a leg nor moves its drain.
* The switches are equal in every bit, so the bits of a carry switch together.
Xmn_pu0_inv pu0_off dcc_pu_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; minimum, alike in every bit so that all bits switch together
Xmp_pu0_inv pu0_off dcc_pu_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu0_buf pu0_on pu0_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu0_buf pu0_on pu0_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu0_out ppu pu0_on spu0 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit, wide enough that the 64-unit leg drops under 50 mV
Xmn_pu0_dump dpu pu0_off spu0 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch, so the leg sees the same drop in both states
Xmn_pu0_dummy ppu pu0_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch takes back its charge injection on the DAC node
Xmc_pu0 spu0 vbn vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; 1 unit finger of the reference diode

Xmn_pu1_inv pu1_off dcc_pu_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu1_inv pu1_off dcc_pu_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu1_buf pu1_on pu1_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu1_buf pu1_on pu1_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu1_out ppu pu1_on spu1 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu1_dump dpu pu1_off spu1 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu1_dummy ppu pu1_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu1 spu1 vbn vss vss sg13_lv_nmos w=0.3u l=2.4u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; 2 unit fingers of the reference diode

Xmn_pu2_inv pu2_off dcc_pu_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu2_inv pu2_off dcc_pu_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu2_buf pu2_on pu2_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu2_buf pu2_on pu2_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu2_out ppu pu2_on spu2 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu2_dump dpu pu2_off spu2 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu2_dummy ppu pu2_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu2 spu2 vbn vss vss sg13_lv_nmos w=0.6u l=2.4u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; 4 unit fingers of the reference diode

Xmn_pu3_inv pu3_off dcc_pu_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu3_inv pu3_off dcc_pu_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu3_buf pu3_on pu3_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu3_buf pu3_on pu3_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu3_out ppu pu3_on spu3 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu3_dump dpu pu3_off spu3 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu3_dummy ppu pu3_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu3 spu3 vbn vss vss sg13_lv_nmos w=1.2u l=2.4u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; 8 unit fingers of the reference diode

Xmn_pu4_inv pu4_off dcc_pu_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu4_inv pu4_off dcc_pu_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu4_buf pu4_on pu4_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu4_buf pu4_on pu4_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu4_out ppu pu4_on spu4 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu4_dump dpu pu4_off spu4 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu4_dummy ppu pu4_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu4 spu4 vbn vss vss sg13_lv_nmos w=2.4u l=2.4u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; 16 unit fingers of the reference diode

Xmn_pu5_inv pu5_off dcc_pu_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu5_inv pu5_off dcc_pu_5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu5_buf pu5_on pu5_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu5_buf pu5_on pu5_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu5_out ppu pu5_on spu5 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu5_dump dpu pu5_off spu5 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu5_dummy ppu pu5_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu5 spu5 vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; 32 unit fingers of the reference diode

Xmn_pu6_inv pu6_off dcc_pu_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu6_inv pu6_off dcc_pu_6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu6_buf pu6_on pu6_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pu6_buf pu6_on pu6_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pu6_out ppu pu6_on spu6 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pu6_dump dpu pu6_off spu6 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pu6_dummy ppu pu6_off ppu vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pu6 spu6 vbn vss vss sg13_lv_nmos w=9.6u l=2.4u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; 64 unit fingers of the reference diode
Xmc_pu_bleed ppu vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the diode biased at code 0
Xmp_pu ppu ppu vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; diode, four fingers for four times the current, low Vsg keeps every leg saturated at full scale

* PU DUMP NODE
* A small amplifier holds dpu within a few mV of ppu, so a leg that is steered onto
* ppu brings no charge with it. The diode is kept narrow so that the output device
* always carries part of the dumped current and the loop never runs out of range.
Xmc_pu_dump_bleed dpu vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the dump node biased at full code
Xmp_pu_dump dpu dpu vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; 0.15 of the DAC diode, less than the smallest dumped share
Xmp_pu_tail tpu vss vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel, about 2 uA
Xmp_pu_sense xpu dpu tpu vdd sg13_lv_pmos w=0.7u l=0.5u ng=1 ad=2.38e-13 as=2.38e-13 pd=2.08u ps=2.08u ; 0.7 of its partner, cancels the loop's systematic offset
Xmp_pu_target ypu ppu tpu vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; follows the DAC node
Xmn_pu_load xpu xpu vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; mirror load
Xmn_pu_mirror ypu xpu vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; mirror load
Xmp_pu_hold dpu ypu vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; sized as the DAC diode, carries most of the dumped current

* PD CURRENT DAC
* Built as the pu DAC.
Xmn_pd0_inv pd0_off dcc_pd_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; minimum, alike in every bit so that all bits switch together
Xmp_pd0_inv pd0_off dcc_pd_0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd0_buf pd0_on pd0_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd0_buf pd0_on pd0_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd0_out ppd pd0_on spd0 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit, wide enough that the 64-unit leg drops under 50 mV
Xmn_pd0_dump dpd pd0_off spd0 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch, so the leg sees the same drop in both states
Xmn_pd0_dummy ppd pd0_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch takes back its charge injection on the DAC node
Xmc_pd0 spd0 vbn vss vss sg13_lv_nmos w=0.15u l=2.4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; 1 unit finger of the reference diode

Xmn_pd1_inv pd1_off dcc_pd_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd1_inv pd1_off dcc_pd_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd1_buf pd1_on pd1_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd1_buf pd1_on pd1_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd1_out ppd pd1_on spd1 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd1_dump dpd pd1_off spd1 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd1_dummy ppd pd1_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd1 spd1 vbn vss vss sg13_lv_nmos w=0.3u l=2.4u ng=2 ad=7.65e-14 as=7.65e-14 pd=1.47u ps=1.47u ; 2 unit fingers of the reference diode

Xmn_pd2_inv pd2_off dcc_pd_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd2_inv pd2_off dcc_pd_2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd2_buf pd2_on pd2_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd2_buf pd2_on pd2_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd2_out ppd pd2_on spd2 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd2_dump dpd pd2_off spd2 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd2_dummy ppd pd2_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd2 spd2 vbn vss vss sg13_lv_nmos w=0.6u l=2.4u ng=4 ad=1.275e-13 as=1.275e-13 pd=2.45u ps=2.45u ; 4 unit fingers of the reference diode

Xmn_pd3_inv pd3_off dcc_pd_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd3_inv pd3_off dcc_pd_3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd3_buf pd3_on pd3_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd3_buf pd3_on pd3_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd3_out ppd pd3_on spd3 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd3_dump dpd pd3_off spd3 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd3_dummy ppd pd3_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd3 spd3 vbn vss vss sg13_lv_nmos w=1.2u l=2.4u ng=8 ad=2.295e-13 as=2.295e-13 pd=4.41u ps=4.41u ; 8 unit fingers of the reference diode

Xmn_pd4_inv pd4_off dcc_pd_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd4_inv pd4_off dcc_pd_4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd4_buf pd4_on pd4_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd4_buf pd4_on pd4_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd4_out ppd pd4_on spd4 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd4_dump dpd pd4_off spd4 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd4_dummy ppd pd4_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd4 spd4 vbn vss vss sg13_lv_nmos w=2.4u l=2.4u ng=16 ad=4.335e-13 as=4.335e-13 pd=8.33u ps=8.33u ; 16 unit fingers of the reference diode

Xmn_pd5_inv pd5_off dcc_pd_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd5_inv pd5_off dcc_pd_5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd5_buf pd5_on pd5_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd5_buf pd5_on pd5_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd5_out ppd pd5_on spd5 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd5_dump dpd pd5_off spd5 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd5_dummy ppd pd5_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd5 spd5 vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; 32 unit fingers of the reference diode

Xmn_pd6_inv pd6_off dcc_pd_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd6_inv pd6_off dcc_pd_6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd6_buf pd6_on pd6_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
Xmp_pd6_buf pd6_on pd6_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
Xmn_pd6_out ppd pd6_on spd6 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; equal in every bit
Xmn_pd6_dump dpd pd6_off spd6 vss sg13_lv_nmos w=1.2u l=0.13u ng=6 ad=2.38e-13 as=2.38e-13 pd=3.78u ps=3.78u ; copy of the output switch
Xmn_pd6_dummy ppd pd6_off ppd vss sg13_lv_nmos w=0.45u l=0.13u ng=3 ad=1.02e-13 as=1.02e-13 pd=1.96u ps=1.96u ; 3/8 of the output switch
Xmc_pd6 spd6 vbn vss vss sg13_lv_nmos w=9.6u l=2.4u ng=64 ad=1.657e-12 as=1.657e-12 pd=31.85u ps=31.85u ; 64 unit fingers of the reference diode
Xmc_pd_bleed ppd vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the diode biased at code 0
Xmp_pd ppd ppd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; diode, four fingers for four times the current, low Vsg keeps every leg saturated at full scale

* PD DUMP NODE
* A small amplifier holds dpd within a few mV of ppd, so a leg that is steered onto
* ppd brings no charge with it. The diode is kept narrow so that the output device
* always carries part of the dumped current and the loop never runs out of range.
Xmc_pd_dump_bleed dpd vbn vss vss sg13_lv_nmos w=4.8u l=2.4u ng=32 ad=8.415e-13 as=8.415e-13 pd=16.17u ps=16.17u ; keeps the dump node biased at full code
Xmp_pd_dump dpd dpd vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u ; 0.15 of the DAC diode, less than the smallest dumped share
Xmp_pd_tail tpd vss vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; long channel, about 2 uA
Xmp_pd_sense xpd dpd tpd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1 ad=2.38e-13 as=2.38e-13 pd=2.08u ps=2.08u ; 0.7 of its partner, cancels the loop's systematic offset
Xmp_pd_target ypd ppd tpd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; follows the DAC node
Xmn_pd_load xpd xpd vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; mirror load
Xmn_pd_mirror ypd xpd vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u ; mirror load
Xmp_pd_hold dpd ypd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; sized as the DAC diode, carries most of the dumped current

* STARVING BIAS
* A duty code adds current to one starving mirror and takes a smaller share from the other.
* The speed-up alone would compress the shift at high codes and the slow-down alone would
* expand it, so together they keep the step nearly even across the code. Each diode runs at
* four times the current of a x16 mirror and feeds a x4 one, so that za and zb settle within
* about an input cycle after a code change.
Xmp_base_za za vss vdd vdd sg13_lv_pmos w=2u l=2u ng=4 ad=4.25e-13 as=4.25e-13 pd=4.2u ps=4.2u ; base current, about 32 uA at typ
Xmp_add_za za ppu vdd vdd sg13_lv_pmos w=2.8u l=0.5u ng=4 ad=5.95e-13 as=5.95e-13 pd=5.2u ps=5.2u ; adds 0.7 of the pu DAC current
Xmn_za za za vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; diode at four times the current, so za settles within an input cycle
Xmp_cpy_pd npd ppd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; quarter copy of the pd DAC current
Xmn_cpy_pd npd npd vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode for the steal mirror
Xmn_steal_za za npd vss vss sg13_lv_nmos w=1.52u l=0.5u ng=4 ad=3.23e-13 as=3.23e-13 pd=3.6u ps=3.6u ; takes 0.38 of the pd DAC current
Xmp_base_zb zb vss vdd vdd sg13_lv_pmos w=2u l=2u ng=4 ad=4.25e-13 as=4.25e-13 pd=4.2u ps=4.2u ; base current, about 32 uA at typ
Xmp_add_zb zb ppd vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=4 ad=7.65e-13 as=7.65e-13 pd=6.2u ps=6.2u ; adds 0.9 of the pd DAC current
Xmn_zb zb zb vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; diode at four times the current, so zb settles within an input cycle
Xmp_cpy_pu npu ppu vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; quarter copy of the pu DAC current
Xmn_cpy_pu npu npu vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u ; diode for the steal mirror
Xmn_steal_zb zb npu vss vss sg13_lv_nmos w=1.8u l=0.5u ng=4 ad=3.825e-13 as=3.825e-13 pd=3.95u ps=3.95u ; takes 0.45 of the pu DAC current

* BIAS DECOUPLING
* The starving gates take a kick through Cgd on every edge, so za and zb are held by capacitors.
Xc_za za vss cap_cmim w=12u l=12u ; cuts the kick on za from about 100 mV to 25 mV
Xc_zb zb vss cap_cmim w=12u l=12u ; cuts the kick on zb from about 100 mV to 25 mV

* RISING PATH
* The pull-down of a is starved, so the ramp on a sets when out rises.
Xmp_a a clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; restores a quickly before the next ramp
Xmn_a a clk_in ta vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; switch only, the current is set below it
Xmn_sa ta za vss vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=2.89e-12 as=2.89e-12 pd=22.78u ps=22.78u ; x4 of the za diode
Xmc_a vss a vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u ; gate capacitor, spreads less over corners than cap_cmim

* FALLING PATH
* The pull-down of b is starved, so the ramp on b sets when out falls.
Xmp_b b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=8.5e-13 as=8.5e-13 pd=6.7u ps=6.7u ; strong, so b rises once a is a PMOS threshold below vdd
Xmn_b b a tb vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=5.1e-13 as=5.1e-13 pd=4.02u ps=4.02u ; switch only, the current is set below it
Xmn_sb tb zb vss vss sg13_lv_nmos w=13u l=0.5u ng=13 ad=2.38e-12 as=2.38e-12 pd=18.76u ps=18.76u ; x3.25 of the zb diode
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
* OPERATING POINT
* Guesses for the bias nodes, taken at slow and code 0. Without them the operating point of
* a deck that holds the signal nodes (the jitter bench's noise points) falls back to gmin
* stepping every time.
.nodeset v(dpd)=0.67 v(dpu)=0.67 v(npd)=0.31 v(npu)=0.31 v(ppd)=0.68 v(ppu)=0.68 v(spd0)=0.65 v(spd1)=0.64 v(spd2)=0.62 v(spd3)=0.59 v(spd4)=0.56 v(spd5)=0.53 v(spd6)=0.49 v(spu0)=0.65 v(spu1)=0.64 v(spu2)=0.62 v(spu3)=0.59 v(spu4)=0.56 v(spu5)=0.53 v(spu6)=0.49 v(tpd)=1.04 v(tpu)=1.04 v(vbn)=0.34 v(ypd)=0.48 v(ypu)=0.48 v(za)=0.43 v(zb)=0.43
.ends rx_dcc
