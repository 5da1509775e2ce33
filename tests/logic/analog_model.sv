`timescale 1ps / 1fs

// Behavioural model of the analog blocks around the controller, for the logic testbench.
module touqgen_analog_model (
    input  logic       rst_n,
    input  logic [4:0] coarse,
    input  logic [7:0] fine,
    input  logic [6:0] dcc_pu,
    input  logic [6:0] dcc_pd,
    input  logic       lost_clear,
    input  logic       chop,
    output logic       clk_ctl,
    output logic       up,
    output logic [2:0] rise,
    output logic [2:0] fall,
    output logic       active,
    output logic       duty_hi,
    output logic       lost
);

    // SETTINGS
    // The testbench writes these directly; times are in ps.
    real    period         = 2222.2;
    real    duty_in        = 0.50;
    logic   gate           = 1'b1;
    logic   stop_level     = 1'b0;     // level at which a gated input stops
    real    rx_delay       = 300.0;    // above the largest edge shift, so every delay stays positive
    real    dcc_step       = 2.0;      // edge shift per duty code
    real    rx_skew        = 0.0;      // receiver's own falling-edge shift, its drift with temperature
    real    stage_base     = 300.0;    // stage delay at coarse 0, fine 0
    real    coarse_step    = 20.3;     // per stage, 81.2 fine steps
    real    fine_step      = 0.25;     // per stage, 1 ps on the line
    real    stage_drift    = 0.0;
    real    swallow_ratio  = 1.2;      // a stage drops pulses narrower than its delay over this
    real    pd_noise       = 0.7;      // rms phase detector noise
    real    pd_offset      = 0.0;
    real    average_tau1   = 61100.0;  // averager poles at the slow corner, the slowest as measured
    real    average_tau2   = 7800.0;
    real    average_tau3   = 3700.0;
    real    cmp_offset     = 0.004;    // comparator offset as a share of duty
    real    idle_time      = 30000.0;
    logic   code_register  = 1'b0;     // the line takes its codes through a holding register
    integer seed           = 7;

    // A run may set another fixed seed with +seed=N.
    initial void'($value$plusargs("seed=%d", seed));

    // INPUT AND RECEIVER
    logic clk_in = 1'b0;
    logic rx_out = 1'b0;

    initial begin
        forever begin
            if (gate) begin
                clk_in = 1'b1;
                #(duty_in * period);
                clk_in = 1'b0;
                #((1.0 - duty_in) * period);
            end else begin
                clk_in = stop_level;
                @(posedge gate);
            end
        end
    end

    real duty_shift;
    always @* begin
        duty_shift = ($itor(dcc_pu) - $itor(dcc_pd)) * dcc_step;
    end

    always @(posedge clk_in) rx_out <= #(rx_delay) 1'b1;
    always @(negedge clk_in) rx_out <= #(rx_delay + duty_shift + rx_skew) 1'b0;

    // CODE REGISTER
    // Loaded at every clk_ctl edge, so the line sees a code one controller cycle after the controller.
    logic [4:0] held_coarse;
    logic [7:0] held_fine;
    logic [4:0] line_coarse;
    logic [7:0] line_fine;
    always @(posedge clk_ctl or negedge rst_n) begin
        if (!rst_n) begin
            held_coarse <= 5'd0;
            held_fine   <= 8'd128;
        end else begin
            held_coarse <= coarse;
            held_fine   <= fine;
        end
    end
    assign line_coarse = code_register ? held_coarse : coarse;
    assign line_fine   = code_register ? held_fine : fine;

    // LINE
    real  stage_delay;
    real  high_width;
    real  low_width;
    logic alive;
    logic tap0 = 1'b0, tap1 = 1'b0, tap2 = 1'b0, tap3 = 1'b0, tap4 = 1'b0;

    always @* begin
        stage_delay = stage_base + stage_drift + $itor(line_coarse) * coarse_step + $itor(line_fine) * fine_step;
        high_width  = duty_in * period + duty_shift + rx_skew;
        low_width   = period - high_width;
        alive       = (stage_delay < swallow_ratio * ((high_width < low_width) ? high_width : low_width));
    end

    always @(rx_out) tap0 <= #(stage_delay) rx_out;
    always @(tap0)   tap1 <= #(stage_delay) tap0;
    always @(tap1)   tap2 <= #(stage_delay) (alive ? tap1 : 1'b0);
    always @(tap2)   tap3 <= #(stage_delay) (alive ? tap2 : 1'b0);
    always @(tap3)   tap4 <= #(stage_delay) (alive ? tap3 : 1'b0);

    function automatic real line_delay();
        return 4.0 * stage_delay;
    endfunction

    // LOSS DETECTOR
    logic idle = 1'b0;
    real  last_edge = 0.0;
    always @(posedge rx_out) begin
        last_edge = $realtime;
        idle      = 1'b0;
    end
    always #1000 begin
        if ($realtime - last_edge > idle_time) begin
            idle = 1'b1;
        end
    end

    initial lost = 1'b0;
    always @(idle or lost_clear) begin
        if (idle) begin
            lost = 1'b1;
        end else if (lost_clear) begin
            lost = 1'b0;
        end
    end

    // DIVIDER
    logic [1:0] release_sync = 2'b00;
    logic [1:0] count = 2'b00;
    always @(posedge tap0 or posedge idle or negedge rst_n) begin
        if (idle || !rst_n) begin
            release_sync <= 2'b00;
            count        <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync[1]) begin
                count <= count + 2'd1;
            end
        end
    end
    assign clk_ctl = count[1];

    // TAP SAMPLER
    logic [2:0] rise_sample = 3'b000;
    logic [2:0] fall_sample = 3'b000;
    logic       tap4_seen = 1'b0;
    always @(posedge tap0) rise_sample <= {tap3, tap2, tap1};
    always @(negedge tap0) fall_sample <= {tap3, tap2, tap1};
    always @(posedge tap4) tap4_seen <= 1'b1;

    initial begin
        rise   = 3'b000;
        fall   = 3'b000;
        active = 1'b0;
    end
    always @(posedge clk_ctl) begin
        rise      <= rise_sample;
        fall      <= fall_sample;
        active    <= tap4_seen;
        tap4_seen <= 1'b0;
    end

    // PHASE DETECTOR
    // The sign of tap 4 against the next tap 0 edge, with noise, retimed on tap 2.
    real  tap4_time = 0.0;
    logic latch = 1'b0;
    always @(posedge tap4) tap4_time = $realtime;
    always @(posedge tap0) begin : decide
        real error;
        error = $realtime - tap4_time;
        if (error > 0.5 * period) begin
            error = error - period;
        end
        error = error + pd_offset + pd_noise * $itor($dist_normal(seed, 0, 1000)) / 1000.0;
        latch = (error > 0.0);
    end
    initial up = 1'b0;
    always @(posedge tap2) up <= latch;

    // DUTY DETECTOR
    real tap0_rise = 0.0;
    real tap0_high = 0.0;
    real average1 = 0.0, average2 = 0.0, average3 = 0.0;
    always @(negedge tap0) tap0_high = $realtime - tap0_rise;
    always @(posedge tap0) begin : average
        real span, share;
        span = $realtime - tap0_rise;
        if (tap0_rise > 0.0 && span > 0.0) begin
            share    = tap0_high / span;
            if (share > 1.0) share = 1.0;
            average1 = average1 + (share - average1) * (1.0 - $exp(-span / average_tau1));
            average2 = average2 + (average1 - average2) * (1.0 - $exp(-span / average_tau2));
            average3 = average3 + (average2 - average3) * (1.0 - $exp(-span / average_tau3));
        end
        tap0_rise = $realtime;
    end

    initial duty_hi = 1'b0;
    always @(posedge clk_ctl) begin
        duty_hi <= chop ? (average3 - 0.5 - cmp_offset >= 0.0) : (average3 - 0.5 + cmp_offset > 0.0);
    end

    function automatic real tap0_duty();
        return high_width / period;
    endfunction

endmodule
