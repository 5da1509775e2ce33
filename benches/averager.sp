averager ripple and settling at 450 MHz

.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUT
* Two 450 MHz clocks with the same rising edges, 50% and 55% duty. The averager sees the first
* until 250 ns and the second after it, through a 50 ohm source, two kit inverters and the
* output buffer's first stage and sense buffer that feed it in the chip.
.param period=2.22222n step_at=250n
Vlow clk50 0 PULSE(0 {vdd} 1n 60p 60p {0.50*period-60p} {period})
Vhigh clk55 0 PULSE(0 {vdd} 1n 60p 60p {0.55*period-60p} {period})
Bsel sel 0 V = time < step_at ? v(clk50) : v(clk55)
Rsrc sel drv_in 50
Xn1 mid drv_in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16u ps=2.16u
Xp1 mid drv_in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
Xn2 tap mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24u ps=4.32u
Xp2 tap mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3u ps=5.84u
Xout tap clk buffer_mid vdd vss out_buffer
Cout clk vss 40f
Xsense buffer_mid in vdd vss sense_buffer

* AVERAGER AND LOAD
* The load is one comparator input pair gate, about 10 fF.
Xavg in out vdd vss averager
Cload out vss 10f
.ic v(xavg.n1)={vdd/2} v(xavg.n2)={vdd/2} v(out)={vdd/2}

.tran 5p 850n

* RIPPLE
* Two periods just before the step; the output has settled there to well under the ripple.
.meas tran out_max max v(out) from=240n to=244.444n
.meas tran out_min min v(out) from=240n to=244.444n
.meas tran ripple_mv param='(out_max-out_min)*1e3'

* SETTLING
* Averages over whole periods remove the ripple. The error 60 ns and 150 ns after the step gives
* the slowest time constant, and the 1% settling time follows from it.
.meas tran v_before avg v(out) from=240n to=248.889n
.meas tran v_60 avg v(out) from=310n to=312.222n
.meas tran v_150 avg v(out) from=400n to=402.222n
.meas tran v_final avg v(out) from=800n to=848.889n
.meas tran step_mv param='(v_final-v_before)*1e3'
.meas tran tau_ns param='90/ln((v_final-v_60)/(v_final-v_150))'
.meas tran settle_1pct_ns param='61.1+tau_ns*ln((v_final-v_60)/(0.01*(v_final-v_before)))'

.end
