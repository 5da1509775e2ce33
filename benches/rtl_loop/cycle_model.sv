`timescale 1ps / 1fs

// Analog blocks around the controller, evaluated once a controller cycle with fitted parameters.
module touqgen_cycle_model (
    input  logic       clk_ctl,
    input  logic       input_on,
    input  logic [4:0] coarse,
    input  logic [7:0] fine,
    input  logic [6:0] dcc_pu,
    input  logic [6:0] dcc_pd,
    input  logic       lost_clear,
    input  logic       chop,
    output logic       up,
    output logic [2:0] rise,
    output logic [2:0] fall,
    output logic       active,
    output logic       duty_hi,
    output logic       lost
);

    // SETTINGS
    // Loaded by set() from the parameter file, times in ps and voltages in V.
    real    period_ps;
    real    duty_in;
    real    line_offset_ps;
    real    coarse_step_ps;
    real    fine_step_ps;
    real    rx_shift_up_ps;
    real    rx_shift_down_ps;
    real    rx_skew_ps;
    real    phi [0:8];             // averager transition over one controller cycle, row major
    real    gamma [0:2];
    real    vdd;
    real    cmp_offset_v;
    real    cmp_residual_v;
    real    cmp_hysteresis_v;
    real    pd_offset_ps;
    real    pd_noise_ps;
    real    swallow_ratio;
    integer seed;
    logic   stopped_high = 1'b0;   // level of a stopped input, set by the testbench

    task automatic set(input string name, input real value, output bit found);
        found = 1'b1;
        if (name == "period_ps") period_ps = value;
        else if (name == "duty_in") duty_in = value;
        else if (name == "line_offset_ps") line_offset_ps = value;
        else if (name == "coarse_step_ps") coarse_step_ps = value;
        else if (name == "fine_step_ps") fine_step_ps = value;
        else if (name == "rx_shift_up_ps") rx_shift_up_ps = value;
        else if (name == "rx_shift_down_ps") rx_shift_down_ps = value;
        else if (name == "rx_skew_ps") rx_skew_ps = value;
        else if (name == "phi_00") phi[0] = value;
        else if (name == "phi_01") phi[1] = value;
        else if (name == "phi_02") phi[2] = value;
        else if (name == "phi_10") phi[3] = value;
        else if (name == "phi_11") phi[4] = value;
        else if (name == "phi_12") phi[5] = value;
        else if (name == "phi_20") phi[6] = value;
        else if (name == "phi_21") phi[7] = value;
        else if (name == "phi_22") phi[8] = value;
        else if (name == "gamma_0") gamma[0] = value;
        else if (name == "gamma_1") gamma[1] = value;
        else if (name == "gamma_2") gamma[2] = value;
        else if (name == "vdd") vdd = value;
        else if (name == "cmp_offset_v") cmp_offset_v = value;
        else if (name == "cmp_residual_v") cmp_residual_v = value;
        else if (name == "cmp_hysteresis_v") cmp_hysteresis_v = value;
        else if (name == "pd_offset_ps") pd_offset_ps = value;
        else if (name == "pd_noise_ps") pd_noise_ps = value;
        else if (name == "swallow_ratio") swallow_ratio = value;
        else if (name == "seed") seed = $rtoi(value);
        else found = 1'b0;
    endtask

    // RECEIVER AND LINE
    function automatic real tap0_duty(input logic [6:0] pu, input logic [6:0] pd);
        real code, shift, duty;
        code  = $itor(pu) - $itor(pd);
        shift = code * ((code > 0.0) ? rx_shift_up_ps : rx_shift_down_ps);
        duty  = duty_in + (rx_skew_ps + shift) / period_ps;
        if (duty < 0.0) duty = 0.0;
        if (duty > 1.0) duty = 1.0;
        return duty;
    endfunction

    function automatic real line_delay(input logic [4:0] c, input logic [7:0] f);
        return line_offset_ps + $itor(c) * coarse_step_ps + $itor(f) * fine_step_ps;
    endfunction

    // Tap 4 rising edge less the nearest tap 0 rising edge, late positive.
    function automatic real wrapped_error(input real delay);
        real shifted;
        shifted = delay + 0.5 * period_ps;
        return shifted - period_ps * $floor(shifted / period_ps) - 0.5 * period_ps;
    endfunction

    // Level of tap 0 at a time measured from its rising edge.
    function automatic logic tap0_level(input real time_ps, input real duty);
        return (time_ps - period_ps * $floor(time_ps / period_ps)) < duty * period_ps;
    endfunction

    function automatic logic line_alive(input real delay, input real duty);
        real narrow;
        narrow = (duty < 1.0 - duty) ? duty : 1.0 - duty;
        return delay / 4.0 < swallow_ratio * narrow * period_ps;
    endfunction

    function automatic real live_error();
        return wrapped_error(line_delay(coarse, fine));
    endfunction

    function automatic real live_duty();
        return tap0_duty(dcc_pu, dcc_pd);
    endfunction

    // SAMPLER, AVERAGER AND COMPARATOR
    // Evaluated at the edge that ends a cycle, from the codes that were live during it.
    // The sampler and comparator outputs are flops on clk_ctl.
    real  average [0:2] = '{0.0, 0.0, 0.0};
    logic decision = 1'b0;

    initial begin
        rise    = 3'b000;
        fall    = 3'b000;
        active  = 1'b0;
        duty_hi = 1'b0;
        up      = 1'b0;
    end

    always @(posedge clk_ctl) begin : cycle_end
        real duty, delay, threshold;
        real next [0:2];
        logic [2:0] rise_now, fall_now;
        duty  = tap0_duty(dcc_pu, dcc_pd);
        delay = line_delay(coarse, fine);

        // averager on sense buffer 0
        for (int i = 0; i < 3; i++) begin
            next[i] = gamma[i] * vdd * duty;
            for (int j = 0; j < 3; j++) next[i] = next[i] + phi[3 * i + j] * average[j];
        end
        for (int i = 0; i < 3; i++) average[i] = next[i];

        // Chopping swaps the inputs, so the offset changes sign. The residual and the
        // hysteresis around the last decision do not.
        threshold = cmp_residual_v + (chop ? -cmp_offset_v : cmp_offset_v)
                    + (decision ? -cmp_hysteresis_v : cmp_hysteresis_v);
        decision  = (average[2] - 0.5 * vdd) > threshold;
        duty_hi  <= decision;

        // taps 1 to 3 at both edges of tap 0
        for (int k = 1; k <= 3; k++) begin
            rise_now[k - 1] = tap0_level(-k * delay / 4.0, duty);
            fall_now[k - 1] = tap0_level(duty * period_ps - k * delay / 4.0, duty);
        end
        rise   <= rise_now;
        fall   <= fall_now;
        active <= line_alive(delay, duty);
    end

    // PHASE DETECTOR
    // Retimed on tap 2, so its decision from the live codes is ready before the next clk_ctl edge.
    always @(negedge clk_ctl) begin : detector
        real error;
        if (line_alive(line_delay(coarse, fine), tap0_duty(dcc_pu, dcc_pd))) begin
            error = live_error() - pd_offset_ps + pd_noise_ps * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
            up <= (error < 0.0);
        end
    end

    // LOSS DETECTOR
    // With the input stopped the averager settles to the rail at which tap 0 stopped, and `lost`
    // holds until cleared.
    initial lost = 1'b0;
    always @(input_on or lost_clear) begin
        if (!input_on) begin
            lost = 1'b1;
            for (int i = 0; i < 3; i++) average[i] = stopped_high ? vdd : 0.0;
        end else if (lost_clear) begin
            lost = 1'b0;
        end
    end

endmodule
