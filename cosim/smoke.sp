touqgen co-simulation smoke test

* CLOCK AND RESET
vclk clk 0 pulse(0 1.2 0 20p 20p 3.313n 6.667n)
vrst rst 0 pwl(0 0 20n 0 20.05n 1.2)
aclk [clk rst] [dclk drst] tobits
.model tobits adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* CONSTANT PINS
ahi hi high
alo lo low
.model high d_pullup
.model low d_pulldown

* CONTROLLER
* Presets are coarse 12 (01100), fine 140 (10001100) and duty -3 (111101). The taps read in
* range (rise 100, fall 011, active) and up is held high, so the fine code must climb by one
* a cycle from 140 once the host has issued its command.
actrl [hi hi hi hi lo hi  hi lo lo lo hi hi lo lo  lo hi hi lo lo  lo lo lo hi  lo hi hi  hi lo lo  hi drst dclk]
+ [done held locked chop lclr pd6 pd5 pd4 pd3 pd2 pd1 pd0 pu6 pu5 pu4 pu3 pu2 pu1 pu0
+  f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0] ctrl
.model ctrl d_cosim simulation="build/cosim/touqgen_cosim.so" delay=50p

* CODES AS VOLTAGES
aout [f7 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 done] [vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0 vc4 vc3 vc2 vc1 vc0 vdone] tovolts
.model tovolts dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.tran 10p 200n
.control
run
let fine = 128*vf7+64*vf6+32*vf5+16*vf4+8*vf3+4*vf2+2*vf1+vf0
let coarse = 16*vc4+8*vc3+4*vc2+2*vc1+vc0
meas tran fine_before find fine at=19n
meas tran preset_done find vdone at=200n
meas tran coarse_end find coarse at=200n
meas tran fine_end find fine at=200n
.endc
.end
