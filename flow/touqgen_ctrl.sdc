current_design touqgen_ctrl

# CLOCK
set clk_period 6.667
create_clock -name clk_ctl -period $clk_period [get_ports clk_ctl]
set_clock_uncertainty -setup 0.10 [get_clocks clk_ctl]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ctl]
set_clock_transition 0.15 [get_clocks clk_ctl]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# SYNCHRONOUS INPUTS
# The tap sampler and duty comparator retime on clk_ctl at its source, and the register port is
# written from the same clock. The phase detector is the exception. It retimes up on tap 2, so up
# changes four times a controller cycle at no fixed phase to clk_ctl, and it is safe only because
# the controller takes it through two flops (up_q, then up_d) before any logic reads it. The input
# delay below still applies to up and bounds its path into the first flop.
set decision_inputs [get_ports {up rise[*] fall[*] active duty_hi}]
set register_inputs [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set_input_delay -clock clk_ctl -max [expr 0.30 * $clk_period] $decision_inputs
set_input_delay -clock clk_ctl -min 0.0 $decision_inputs
set_input_delay -clock clk_ctl -max [expr 0.30 * $clk_period] $register_inputs
set_input_delay -clock clk_ctl -min 0.0 $register_inputs

# OUTPUTS
set_output_delay -clock clk_ctl -max [expr 0.30 * $clk_period] [all_outputs]
set_output_delay -clock clk_ctl -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n and lost come from no clock and each enter a two-flop synchronizer, so only their
# wire delay is bounded and no hold or removal check applies. lost also gates locked directly.
set async_inputs [get_ports {rst_n lost}]
set_max_delay -ignore_clock_latency [expr 0.5 * $clk_period] -from $async_inputs
set_false_path -hold -from $async_inputs
