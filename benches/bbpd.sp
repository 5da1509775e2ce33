bbpd offset and resolve time at 600 MHz

.option method=trap

* TAP DRIVER
* Two kit inverters and a tap-like load give ref, fb and clk_ret realistic edges.
.subckt tap_driver in out vdd vss
Xn1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=5.032e-13 as=5.032e-13 pd=3.64u ps=3.64u
Xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
Ctap out vss 15f
.ends tap_driver

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCKS
* ref runs at 600 MHz. fb steps through skews from -5 ps to +5 ps, one a cycle, in
* alternating sign so that every decision flips the hold latch.
Vref ref_src 0 PULSE(0 {vdd} 2.0n 0.04n 0.04n 0.79333n 1.66667n)
Vret ret_src 0 PULSE(0 {vdd} 2.83333n 0.04n 0.04n 0.79333n 1.66667n)
Vfb fb_src 0 PWL(
+ 0 0 1.98000n 0 2.02000n {vdd} 2.81333n {vdd} 2.85333n 0 3.68667n 0 3.72667n {vdd} 4.52000n {vdd}
+ 4.56000n 0 5.32833n 0 5.36833n {vdd} 6.16167n {vdd} 6.20167n 0 7.00500n 0 7.04500n {vdd} 7.83833n {vdd}
+ 7.87833n 0 8.66192n 0 8.70192n {vdd} 9.49525n {vdd} 9.53525n 0 10.33808n 0 10.37808n {vdd} 11.17142n {vdd}
+ 11.21142n 0 11.99550n 0 12.03550n {vdd} 12.82883n {vdd} 12.86883n 0 13.67117n 0 13.71117n {vdd} 14.50450n {vdd}
+ 14.54450n 0 15.32908n 0 15.36908n {vdd} 16.16242n {vdd} 16.20242n 0 17.00425n 0 17.04425n {vdd} 17.83758n {vdd}
+ 17.87758n 0 18.66267n 0 18.70267n {vdd} 19.49600n {vdd} 19.53600n 0 20.33733n 0 20.37733n {vdd} 21.17067n {vdd}
+ 21.21067n 0 21.99625n 0 22.03625n {vdd} 22.82958n {vdd} 22.86958n 0 23.67042n 0 23.71042n {vdd} 24.50375n {vdd}
+ 24.54375n 0 25.32983n 0 25.36983n {vdd} 26.16317n {vdd} 26.20317n 0 27.00350n 0 27.04350n {vdd} 27.83683n {vdd}
+ 27.87683n 0 28.66342n 0 28.70342n {vdd} 29.49675n {vdd} 29.53675n 0 30.33658n 0 30.37658n {vdd} 31.16992n {vdd}
+ 31.20992n 0 31.99700n 0 32.03700n {vdd} 32.83033n {vdd} 32.87033n 0 33.66967n 0 33.70967n {vdd} 34.50300n {vdd}
+ 34.54300n 0 35.33058n 0 35.37058n {vdd} 36.16392n {vdd} 36.20392n 0 37.00275n 0 37.04275n {vdd} 37.83608n {vdd}
+ 37.87608n 0 38.66417n 0 38.70417n {vdd} 39.49750n {vdd} 39.53750n 0 40.33583n 0 40.37583n {vdd} 41.16917n {vdd}
+ 41.20917n 0 41.99775n 0 42.03775n {vdd} 42.83108n {vdd} 42.87108n 0 43.66892n 0 43.70892n {vdd} 44.50225n {vdd}
+ 44.54225n 0 45.33133n 0 45.37133n {vdd} 46.16467n {vdd} 46.20467n 0 47.00200n 0 47.04200n {vdd} 47.83533n {vdd}
+ 47.87533n 0 48.66492n 0 48.70492n {vdd} 49.49825n {vdd} 49.53825n 0 50.33508n 0 50.37508n {vdd} 51.16842n {vdd}
+ 51.20842n 0 51.99850n 0 52.03850n {vdd} 52.83183n {vdd} 52.87183n 0 53.66817n 0 53.70817n {vdd} 54.50150n {vdd}
+ 54.54150n 0 55.33208n 0 55.37208n {vdd} 56.16542n {vdd} 56.20542n 0 57.00125n 0 57.04125n {vdd} 57.83458n {vdd}
+ 57.87458n 0 58.66567n 0 58.70567n {vdd} 59.49900n {vdd} 59.53900n 0 60.33433n 0 60.37433n {vdd} 61.16767n {vdd}
+ 61.20767n 0 61.99925n 0 62.03925n {vdd} 62.83258n {vdd} 62.87258n 0 63.66742n 0 63.70742n {vdd} 64.50075n {vdd}
+ 64.54075n 0 65.33283n 0 65.37283n {vdd} 66.16617n {vdd} 66.20617n 0 67.00050n 0 67.04050n {vdd} 67.83383n {vdd}
+ 67.87383n 0 68.66642n 0 68.70642n {vdd} 69.49975n {vdd} 69.53975n 0 70.33358n 0 70.37358n {vdd} 71.16692n {vdd}
+ 71.20692n 0 72.00000n 0 72.04000n {vdd} 72.83333n {vdd} 72.87333n 0
+ )
Xdrv_ref ref_src ref vdd vss tap_driver
Xdrv_fb fb_src fb vdd vss tap_driver
Xdrv_ret ret_src clk_ret vdd vss tap_driver

* DEVICE UNDER TEST
Xdut ref fb clk_ret up vdd vss bbpd

* CONTROLLER INPUT LOAD
Xload_n load_out up vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xload_p load_out up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u

.tran 1p 75.333n 0 2p

* DECISIONS
* up is read late in each cycle, after the retiming edge. A skew below the offset gives up = 1.
.meas tran up_00 find v(up) at=6.9167n
.meas tran up_40 find v(up) at=8.5833n
.meas tran up_01 find v(up) at=10.2500n
.meas tran up_39 find v(up) at=11.9167n
.meas tran up_02 find v(up) at=13.5833n
.meas tran up_38 find v(up) at=15.2500n
.meas tran up_03 find v(up) at=16.9167n
.meas tran up_37 find v(up) at=18.5833n
.meas tran up_04 find v(up) at=20.2500n
.meas tran up_36 find v(up) at=21.9167n
.meas tran up_05 find v(up) at=23.5833n
.meas tran up_35 find v(up) at=25.2500n
.meas tran up_06 find v(up) at=26.9167n
.meas tran up_34 find v(up) at=28.5833n
.meas tran up_07 find v(up) at=30.2500n
.meas tran up_33 find v(up) at=31.9167n
.meas tran up_08 find v(up) at=33.5833n
.meas tran up_32 find v(up) at=35.2500n
.meas tran up_09 find v(up) at=36.9167n
.meas tran up_31 find v(up) at=38.5833n
.meas tran up_10 find v(up) at=40.2500n
.meas tran up_30 find v(up) at=41.9167n
.meas tran up_11 find v(up) at=43.5833n
.meas tran up_29 find v(up) at=45.2500n
.meas tran up_12 find v(up) at=46.9167n
.meas tran up_28 find v(up) at=48.5833n
.meas tran up_13 find v(up) at=50.2500n
.meas tran up_27 find v(up) at=51.9167n
.meas tran up_14 find v(up) at=53.5833n
.meas tran up_26 find v(up) at=55.2500n
.meas tran up_15 find v(up) at=56.9167n
.meas tran up_25 find v(up) at=58.5833n
.meas tran up_16 find v(up) at=60.2500n
.meas tran up_24 find v(up) at=61.9167n
.meas tran up_17 find v(up) at=63.5833n
.meas tran up_23 find v(up) at=65.2500n
.meas tran up_18 find v(up) at=66.9167n
.meas tran up_22 find v(up) at=68.5833n
.meas tran up_19 find v(up) at=70.2500n
.meas tran up_21 find v(up) at=71.9167n
.meas tran up_20 find v(up) at=73.5833n

* OFFSET
* The count of up = 1 decisions places the switching skew on the 0.25 ps grid.
.meas tran ones param='(up_00 + up_40 + up_01 + up_39 + up_02 + up_38 + up_03 + up_37 + up_04 + up_36 + up_05 + up_35 + up_06 + up_34 + up_07 + up_33 + up_08 + up_32 + up_09 + up_31 + up_10 + up_30 + up_11 + up_29 + up_12 + up_28 + up_13 + up_27 + up_14 + up_26 + up_15 + up_25 + up_16 + up_24 + up_17 + up_23 + up_18 + up_22 + up_19 + up_21 + up_20)/vdd'
.meas tran offset_ps param='-5 + 0.25*floor(ones + 0.5) - 0.125'

* RESOLVE TIME
* From ref crossing mid-rail until the latch buffers differ by half the supply.
.meas tran resolve_ps_s trig v(ref) val='vdd/2' rise=1 td=70.0333n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=70.0333n
.meas tran resolve_ps param='resolve_ps_s*1e12'
.meas tran resolve_early_fb_ps_s trig v(ref) val='vdd/2' rise=1 td=68.3667n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=68.3667n
.meas tran resolve_early_fb_ps param='resolve_early_fb_ps_s*1e12'
.meas tran resolve_5ps_ps_s trig v(ref) val='vdd/2' rise=1 td=6.7000n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=6.7000n
.meas tran resolve_5ps_ps param='resolve_5ps_ps_s*1e12'

.end
