rx_dcc start from a supply ramp at 600 MHz

.option method=trap

* SUPPLY
* The supply ramps up from zero in 0.2 ns, so the bias nodes start discharged.
Vdd vdd 0 PWL(0 0 0.2n {vdd})
Vss vss 0 0

* INPUT CLOCK
Vclk clk_src 0 PULSE(0 {vdd} 0.5n 0.07n 0.07n 0.76333n 1.66667n)
Rsrc clk_src clk_in 50

* RECEIVER AT DUTY CODE 0
Xrx clk_in out vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss rx_dcc

* LOAD
* Stage 0 of the line at coarse 0 and fine 128, its output loaded like a tap.
Xstage out tap0 vss vss vss vss vss vss vss vss vss vss vss vss vdd vdd vss delay_stage
Ctap tap0 vss 300f
Cw_out out vss 5f ; estimated wire load

.tran 10p 290n 0 20p

* DUTY AFTER 100 NS AND AT THE END
* Each mean is over six whole input cycles, so it reads the duty of the output.
.meas tran first_edge when v(out)={vdd/2} td=1n rise=1
.meas tran mean_start avg v(out) from=100n to=110n
.meas tran mean_end avg v(out) from=280n to=290n
.meas tran supply avg v(vdd) from=280n to=290n
.meas tran first_edge_ns param='first_edge*1e9'
.meas tran duty_error_pct param='abs(mean_start-mean_end)/supply*100'

.end
