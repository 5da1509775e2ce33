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
* ref runs at 600 MHz. fb steps through skews from -5 ps to +5 ps, 0.05 ps apart within
* 1 ps of zero and 0.5 ps apart beyond, one a cycle, in
* alternating sign so that every decision flips the hold latch.
Vref ref_src 0 PULSE(0 {vdd} 2.0n 0.04n 0.04n 0.79333n 1.66667n)
Vret ret_src 0 PULSE(0 {vdd} 2.83333n 0.04n 0.04n 0.79333n 1.66667n)
Vfb fb_src 0 PWL(
+ 0 0 1.98000n 0 2.02000n {vdd} 2.81333n {vdd} 2.85333n 0 3.68667n 0 3.72667n {vdd} 4.52000n {vdd}
+ 4.56000n 0 5.32833n 0 5.36833n {vdd} 6.16167n {vdd} 6.20167n 0 7.00500n 0 7.04500n {vdd} 7.83833n {vdd}
+ 7.87833n 0 8.66217n 0 8.70217n {vdd} 9.49550n {vdd} 9.53550n 0 10.33783n 0 10.37783n {vdd} 11.17117n {vdd}
+ 11.21117n 0 11.99600n 0 12.03600n {vdd} 12.82933n {vdd} 12.86933n 0 13.67067n 0 13.71067n {vdd} 14.50400n {vdd}
+ 14.54400n 0 15.32983n 0 15.36983n {vdd} 16.16317n {vdd} 16.20317n 0 17.00350n 0 17.04350n {vdd} 17.83683n {vdd}
+ 17.87683n 0 18.66367n 0 18.70367n {vdd} 19.49700n {vdd} 19.53700n 0 20.33633n 0 20.37633n {vdd} 21.16967n {vdd}
+ 21.20967n 0 21.99750n 0 22.03750n {vdd} 22.83083n {vdd} 22.87083n 0 23.66917n 0 23.70917n {vdd} 24.50250n {vdd}
+ 24.54250n 0 25.33133n 0 25.37133n {vdd} 26.16467n {vdd} 26.20467n 0 27.00200n 0 27.04200n {vdd} 27.83533n {vdd}
+ 27.87533n 0 28.66517n 0 28.70517n {vdd} 29.49850n {vdd} 29.53850n 0 30.33483n 0 30.37483n {vdd} 31.16817n {vdd}
+ 31.20817n 0 31.99900n 0 32.03900n {vdd} 32.83233n {vdd} 32.87233n 0 33.66767n 0 33.70767n {vdd} 34.50100n {vdd}
+ 34.54100n 0 35.33238n 0 35.37238n {vdd} 36.16572n {vdd} 36.20572n 0 37.00095n 0 37.04095n {vdd} 37.83428n {vdd}
+ 37.87428n 0 38.66577n 0 38.70577n {vdd} 39.49910n {vdd} 39.53910n 0 40.33423n 0 40.37423n {vdd} 41.16757n {vdd}
+ 41.20757n 0 41.99915n 0 42.03915n {vdd} 42.83248n {vdd} 42.87248n 0 43.66752n 0 43.70752n {vdd} 44.50085n {vdd}
+ 44.54085n 0 45.33253n 0 45.37253n {vdd} 46.16587n {vdd} 46.20587n 0 47.00080n 0 47.04080n {vdd} 47.83413n {vdd}
+ 47.87413n 0 48.66592n 0 48.70592n {vdd} 49.49925n {vdd} 49.53925n 0 50.33408n 0 50.37408n {vdd} 51.16742n {vdd}
+ 51.20742n 0 51.99930n 0 52.03930n {vdd} 52.83263n {vdd} 52.87263n 0 53.66737n 0 53.70737n {vdd} 54.50070n {vdd}
+ 54.54070n 0 55.33268n 0 55.37268n {vdd} 56.16602n {vdd} 56.20602n 0 57.00065n 0 57.04065n {vdd} 57.83398n {vdd}
+ 57.87398n 0 58.66607n 0 58.70607n {vdd} 59.49940n {vdd} 59.53940n 0 60.33393n 0 60.37393n {vdd} 61.16727n {vdd}
+ 61.20727n 0 61.99945n 0 62.03945n {vdd} 62.83278n {vdd} 62.87278n 0 63.66722n 0 63.70722n {vdd} 64.50055n {vdd}
+ 64.54055n 0 65.33283n 0 65.37283n {vdd} 66.16617n {vdd} 66.20617n 0 67.00050n 0 67.04050n {vdd} 67.83383n {vdd}
+ 67.87383n 0 68.66622n 0 68.70622n {vdd} 69.49955n {vdd} 69.53955n 0 70.33378n 0 70.37378n {vdd} 71.16712n {vdd}
+ 71.20712n 0 71.99960n 0 72.03960n {vdd} 72.83293n {vdd} 72.87293n 0 73.66707n 0 73.70707n {vdd} 74.50040n {vdd}
+ 74.54040n 0 75.33298n 0 75.37298n {vdd} 76.16632n {vdd} 76.20632n 0 77.00035n 0 77.04035n {vdd} 77.83368n {vdd}
+ 77.87368n 0 78.66637n 0 78.70637n {vdd} 79.49970n {vdd} 79.53970n 0 80.33363n 0 80.37363n {vdd} 81.16697n {vdd}
+ 81.20697n 0 81.99975n 0 82.03975n {vdd} 82.83308n {vdd} 82.87308n 0 83.66692n 0 83.70692n {vdd} 84.50025n {vdd}
+ 84.54025n 0 85.33313n 0 85.37313n {vdd} 86.16647n {vdd} 86.20647n 0 87.00020n 0 87.04020n {vdd} 87.83353n {vdd}
+ 87.87353n 0 88.66652n 0 88.70652n {vdd} 89.49985n {vdd} 89.53985n 0 90.33348n 0 90.37348n {vdd} 91.16682n {vdd}
+ 91.20682n 0 91.99990n 0 92.03990n {vdd} 92.83323n {vdd} 92.87323n 0 93.66677n 0 93.70677n {vdd} 94.50010n {vdd}
+ 94.54010n 0 95.33328n 0 95.37328n {vdd} 96.16662n {vdd} 96.20662n 0 97.00005n 0 97.04005n {vdd} 97.83338n {vdd}
+ 97.87338n 0 98.66667n 0 98.70667n {vdd} 99.50000n {vdd} 99.54000n 0
+ )
Xdrv_ref ref_src ref vdd vss tap_driver
Xdrv_fb fb_src fb vdd vss tap_driver
Xdrv_ret ret_src clk_ret vdd vss tap_driver

* DEVICE UNDER TEST
Xdut ref fb clk_ret up vdd vss bbpd

* CONTROLLER INPUT LOAD
Xload_n load_out up vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xload_p load_out up vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u

.tran 1p 102.000n 0 2p

* DECISIONS
* up is read late in each cycle, after the retiming edge. A skew below the offset gives up = 1.
.meas tran up_low_0 find v(up) at=6.9167n
.meas tran up_high_7 find v(up) at=8.5833n
.meas tran up_low_1 find v(up) at=10.2500n
.meas tran up_high_6 find v(up) at=11.9167n
.meas tran up_low_2 find v(up) at=13.5833n
.meas tran up_high_5 find v(up) at=15.2500n
.meas tran up_low_3 find v(up) at=16.9167n
.meas tran up_high_4 find v(up) at=18.5833n
.meas tran up_low_4 find v(up) at=20.2500n
.meas tran up_high_3 find v(up) at=21.9167n
.meas tran up_low_5 find v(up) at=23.5833n
.meas tran up_high_2 find v(up) at=25.2500n
.meas tran up_low_6 find v(up) at=26.9167n
.meas tran up_high_1 find v(up) at=28.5833n
.meas tran up_low_7 find v(up) at=30.2500n
.meas tran up_high_0 find v(up) at=31.9167n
.meas tran up_in_00 find v(up) at=33.5833n
.meas tran up_in_40 find v(up) at=35.2500n
.meas tran up_in_01 find v(up) at=36.9167n
.meas tran up_in_39 find v(up) at=38.5833n
.meas tran up_in_02 find v(up) at=40.2500n
.meas tran up_in_38 find v(up) at=41.9167n
.meas tran up_in_03 find v(up) at=43.5833n
.meas tran up_in_37 find v(up) at=45.2500n
.meas tran up_in_04 find v(up) at=46.9167n
.meas tran up_in_36 find v(up) at=48.5833n
.meas tran up_in_05 find v(up) at=50.2500n
.meas tran up_in_35 find v(up) at=51.9167n
.meas tran up_in_06 find v(up) at=53.5833n
.meas tran up_in_34 find v(up) at=55.2500n
.meas tran up_in_07 find v(up) at=56.9167n
.meas tran up_in_33 find v(up) at=58.5833n
.meas tran up_in_08 find v(up) at=60.2500n
.meas tran up_in_32 find v(up) at=61.9167n
.meas tran up_in_09 find v(up) at=63.5833n
.meas tran up_in_31 find v(up) at=65.2500n
.meas tran up_in_10 find v(up) at=66.9167n
.meas tran up_in_30 find v(up) at=68.5833n
.meas tran up_in_11 find v(up) at=70.2500n
.meas tran up_in_29 find v(up) at=71.9167n
.meas tran up_in_12 find v(up) at=73.5833n
.meas tran up_in_28 find v(up) at=75.2500n
.meas tran up_in_13 find v(up) at=76.9167n
.meas tran up_in_27 find v(up) at=78.5833n
.meas tran up_in_14 find v(up) at=80.2500n
.meas tran up_in_26 find v(up) at=81.9167n
.meas tran up_in_15 find v(up) at=83.5833n
.meas tran up_in_25 find v(up) at=85.2500n
.meas tran up_in_16 find v(up) at=86.9167n
.meas tran up_in_24 find v(up) at=88.5833n
.meas tran up_in_17 find v(up) at=90.2500n
.meas tran up_in_23 find v(up) at=91.9167n
.meas tran up_in_18 find v(up) at=93.5833n
.meas tran up_in_22 find v(up) at=95.2500n
.meas tran up_in_19 find v(up) at=96.9167n
.meas tran up_in_21 find v(up) at=98.5833n
.meas tran up_in_20 find v(up) at=100.2500n

* OFFSET
* The count of up = 1 decisions on each part of the grid places the switching skew
* between two grid points. Decisions are monotonic in skew, so only one part is split.
.meas tran ones_in param='floor((up_in_00 + up_in_40 + up_in_01 + up_in_39 + up_in_02 + up_in_38 + up_in_03 + up_in_37 + up_in_04 + up_in_36 + up_in_05 + up_in_35 + up_in_06 + up_in_34 + up_in_07 + up_in_33 + up_in_08 + up_in_32 + up_in_09 + up_in_31 + up_in_10 + up_in_30 + up_in_11 + up_in_29 + up_in_12 + up_in_28 + up_in_13 + up_in_27 + up_in_14 + up_in_26 + up_in_15 + up_in_25 + up_in_16 + up_in_24 + up_in_17 + up_in_23 + up_in_18 + up_in_22 + up_in_19 + up_in_21 + up_in_20)/vdd + 0.5)'
.meas tran ones_low param='floor((up_low_0 + up_low_1 + up_low_2 + up_low_3 + up_low_4 + up_low_5 + up_low_6 + up_low_7)/vdd + 0.5)'
.meas tran ones_high param='floor((up_high_7 + up_high_6 + up_high_5 + up_high_4 + up_high_3 + up_high_2 + up_high_1 + up_high_0)/vdd + 0.5)'
.meas tran offset_ps param='ones_in > 0.5 ? (ones_in < 40.5 ? -1 + 0.05*(ones_in - 0.5) : 1.25 + 0.5*ones_high) : -5 + 0.5*(ones_low - 0.5)'

* RESOLVE TIME
* From ref crossing mid-rail until the latch buffers differ by half the supply.
.meas tran resolve_ps_s trig v(ref) val='vdd/2' rise=1 td=96.7000n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=96.7000n
.meas tran resolve_ps param='resolve_ps_s*1e12'
.meas tran resolve_early_fb_ps_s trig v(ref) val='vdd/2' rise=1 td=95.0333n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=95.0333n
.meas tran resolve_early_fb_ps param='resolve_early_fb_ps_s*1e12'
.meas tran resolve_5ps_ps_s trig v(ref) val='vdd/2' rise=1 td=6.7000n targ par('abs(v(xdut.qi)-v(xdut.qbi))') val='vdd/2' rise=1 td=6.7000n
.meas tran resolve_5ps_ps param='resolve_5ps_ps_s*1e12'

.end
