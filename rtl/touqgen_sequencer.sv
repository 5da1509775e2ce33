// Start-up, search, tracking and relock sequence of the controller.
module touqgen_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lost,
    input  logic       cmd_preset,
    input  logic       cmd_cold,
    input  logic [4:0] preset_coarse,
    input  logic [7:0] preset_fine,
    input  logic [7:0] preset_step,
    input  logic [9:0] relock_limit,
    input  logic       too_short,
    input  logic       too_long,
    input  logic [4:0] coarse,
    input  logic       coarse_done,
    input  logic       check_fail,
    input  logic [7:0] fine,
    input  logic       fine_done,
    input  logic [7:0] fine_result,
    input  logic       convert_done,
    input  logic       locked,
    input  logic       duty_done,
    output logic [3:0] state,
    output logic       calibrated,
    output logic       lost_clear,
    output logic       coarse_sar_start,
    output logic       coarse_check_start,
    output logic       coarse_load,
    output logic [4:0] coarse_load_value,
    output logic       coarse_up,
    output logic       coarse_down,
    output logic       fine_sar_start,
    output logic       fine_center,
    output logic       fine_load,
    output logic [7:0] fine_load_value,
    output logic       step_load,
    output logic [7:0] step_value,
    output logic       convert,
    output logic       track,
    output logic       trial_abort,
    output logic       duty_search_start,
    output logic       duty_preset,
    output logic       lock_enable
);

    // STATES
    localparam logic [3:0] START  = 4'd0;
    localparam logic [3:0] COARSE = 4'd1;
    localparam logic [3:0] FINE   = 4'd2;
    localparam logic [3:0] STEP   = 4'd3;   // fine search at the neighbouring coarse code
    localparam logic [3:0] PICK   = 4'd4;
    localparam logic [3:0] TRACK  = 4'd5;
    localparam logic [3:0] CENTER = 4'd6;
    localparam logic [3:0] CHECK  = 4'd7;
    localparam logic [3:0] REFINE = 4'd8;

    logic       lost_seen;
    logic       codes_done;         // coarse, fine and N searches complete
    logic       relocking;
    logic [9:0] relock_count;
    logic [7:0] first_fine;
    logic       step_below;         // N measured at coarse - 1
    logic [2:0] short_run;
    logic [2:0] long_run;

    logic       lost_rise;
    logic       go_cold;
    logic       go_relock;
    logic       range_restart;
    logic       relock_timeout;
    logic [8:0] step_diff;
    logic [8:0] first_offset;
    logic [8:0] second_offset;
    logic       keep_first;
    logic [7:0] step_measured;

    assign lost_rise      = lost && !lost_seen;
    assign go_relock      = lost_rise && calibrated && !cmd_preset;
    assign relock_timeout = relocking && !locked && (relock_count >= relock_limit);
    assign range_restart  = (state == TRACK) && ((too_short && short_run == 3'd3) ||
                                                 (too_long && long_run == 3'd3));
    assign go_cold        = !cmd_preset && !go_relock &&
                            ((state == START) || cmd_cold || (lost_rise && !calibrated) ||
                             relock_timeout || ((state == CHECK) && check_fail));

    // N AND THE FINAL PAIR
    // The pair whose fine code lies nearer mid-range is kept, so both carries have room.
    assign step_diff     = step_below ? {1'b0, fine} - {1'b0, first_fine} : {1'b0, first_fine} - {1'b0, fine};
    assign first_offset  = (first_fine >= 8'd128) ? {1'b0, first_fine} - 9'd128 : 9'd128 - {1'b0, first_fine};
    assign second_offset = (fine >= 8'd128) ? {1'b0, fine} - 9'd128 : 9'd128 - {1'b0, fine};
    assign keep_first    = first_offset <= second_offset;
    assign step_measured = (step_diff[8] || step_diff == 9'd0) ? 8'd1 : step_diff[7:0];

    // ACTIONS
    always_comb begin
        coarse_sar_start   = 1'b0;
        coarse_check_start = 1'b0;
        coarse_load        = 1'b0;
        coarse_load_value  = preset_coarse;
        coarse_up          = 1'b0;
        coarse_down        = 1'b0;
        fine_sar_start     = 1'b0;
        fine_center        = 1'b0;
        fine_load          = 1'b0;
        fine_load_value    = preset_fine;
        step_load          = 1'b0;
        step_value         = preset_step;
        trial_abort        = 1'b0;
        duty_search_start  = 1'b0;
        duty_preset        = 1'b0;

        if (cmd_preset) begin
            coarse_load = 1'b1;
            fine_load   = 1'b1;
            step_load   = 1'b1;
            duty_preset = 1'b1;
            trial_abort = 1'b1;
        end else if (go_relock) begin
            trial_abort = 1'b1;
        end else if (go_cold || range_restart) begin
            coarse_sar_start  = 1'b1;
            fine_center       = 1'b1;
            duty_search_start = go_cold;
        end else begin
            case (state)
                COARSE: begin
                    if (coarse_done) begin
                        fine_sar_start = 1'b1;
                    end
                end
                FINE: begin
                    if (fine_done) begin
                        coarse_up      = (coarse != 5'd31);
                        coarse_down    = (coarse == 5'd31);
                        fine_sar_start = 1'b1;
                    end
                end
                PICK: begin
                    step_load  = 1'b1;
                    step_value = step_measured;
                    if (keep_first) begin
                        fine_load       = 1'b1;
                        fine_load_value = first_fine;
                        coarse_up       = step_below;
                        coarse_down     = !step_below;
                    end
                end
                CENTER: begin
                    if (convert_done) begin
                        coarse_check_start = 1'b1;
                        fine_center        = 1'b1;
                    end
                end
                CHECK: begin
                    if (coarse_done) begin
                        fine_sar_start = 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    assign convert     = (state == CENTER);
    assign track       = (state == TRACK);
    assign lock_enable = (state == TRACK) && duty_done && !lost && !cmd_preset;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            lost_seen    <= 1'b0;
            lost_clear   <= 1'b0;
            codes_done   <= 1'b0;
            calibrated   <= 1'b0;
            relocking    <= 1'b0;
            relock_count <= '0;
            first_fine   <= 8'd128;
            step_below   <= 1'b0;
            short_run    <= '0;
            long_run     <= '0;
        end else begin
            lost_seen  <= lost;
            lost_clear <= lost;

            // A cold sequence clears the calibration until every search has finished again.
            if (cmd_preset) begin
                codes_done <= 1'b1;
                calibrated <= 1'b1;
            end else if (go_cold || range_restart) begin
                codes_done <= 1'b0;
                calibrated <= 1'b0;
            end else if (state == PICK) begin
                codes_done <= 1'b1;
                calibrated <= duty_done;
            end else begin
                calibrated <= codes_done && duty_done;
            end

            if (cmd_preset) begin
                relocking <= 1'b0;
            end else if (go_relock) begin
                relocking    <= 1'b1;
                relock_count <= '0;
            end else if (go_cold || range_restart || locked) begin
                relocking <= 1'b0;
            end else if (relocking && relock_count != 10'h3ff) begin
                relock_count <= relock_count + 10'd1;
            end

            if (state == TRACK && too_short) begin
                short_run <= (short_run == 3'd7) ? short_run : short_run + 3'd1;
            end else begin
                short_run <= '0;
            end
            if (state == TRACK && too_long) begin
                long_run <= (long_run == 3'd7) ? long_run : long_run + 3'd1;
            end else begin
                long_run <= '0;
            end

            if (cmd_preset) begin
                state <= TRACK;
            end else if (go_relock) begin
                state <= CENTER;
            end else if (go_cold || range_restart) begin
                state <= COARSE;
            end else begin
                case (state)
                    COARSE: if (coarse_done) state <= FINE;
                    FINE: begin
                        if (fine_done) begin
                            state      <= STEP;
                            first_fine <= fine_result;
                            step_below <= (coarse == 5'd31);
                        end
                    end
                    STEP:   if (fine_done) state <= PICK;
                    PICK:   state <= TRACK;
                    CENTER: if (convert_done) state <= CHECK;
                    CHECK:  if (coarse_done) state <= REFINE;
                    REFINE: if (fine_done) state <= TRACK;
                    default: ;
                endcase
            end
        end
    end

endmodule
