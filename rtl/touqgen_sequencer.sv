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
    input  logic       fresh,           // the range reading was taken under the live codes
    input  logic [4:0] coarse,
    input  logic [7:0] fine,            // live fine code less a probe in flight
    input  logic       coarse_done,
    input  logic       walk_start,
    input  logic       walk_step,
    input  logic       check_fail,
    input  logic [7:0] coarse_step,
    input  logic       step_corrected,
    input  logic       fine_done,
    input  logic [7:0] fine_result,
    input  logic       convert_done,
    input  logic       locked,
    input  logic       lock_dropped,
    input  logic       unreachable,
    input  logic       duty_done,
    output logic [3:0] state,
    output logic       calibrated,
    output logic       codes_valid,
    output logic       step_kept,
    output logic       lost_clear,
    output logic       coarse_sar_start,
    output logic       coarse_check_start,
    output logic       coarse_load,
    output logic [4:0] coarse_load_value,
    output logic       fine_sar_start,
    output logic       fine_sar_short,
    output logic       fine_center,
    output logic       fine_load,
    output logic [7:0] fine_load_value,
    output logic       step_load,
    output logic [7:0] step_value,
    output logic       convert,
    output logic       track,
    output logic       trial_abort,
    output logic       duty_search_start,
    output logic       duty_rerun_start,
    output logic       duty_rerun_settle,
    output logic       duty_preset,
    output logic       duty_restart,
    output logic       lock_enable
);

    // STATES
    localparam logic [3:0] START  = 4'd0;
    localparam logic [3:0] COARSE = 4'd1;
    localparam logic [3:0] FINE   = 4'd2;
    localparam logic [3:0] STEP   = 4'd3;   // fine search at a neighbouring coarse code
    localparam logic [3:0] PICK   = 4'd4;
    localparam logic [3:0] TRACK  = 4'd5;
    localparam logic [3:0] CENTER = 4'd6;
    localparam logic [3:0] CHECK  = 4'd7;
    localparam logic [3:0] REFINE = 4'd8;
    localparam logic [3:0] WALK   = 4'd9;

    logic       lost_seen;
    logic       codes_done;         // coarse, fine and N searches complete
    logic       relocking;
    logic [9:0] relock_count;
    logic [4:0] search_coarse;      // coarse code of the first fine search
    logic [7:0] first_fine;
    logic [7:0] second_fine;
    logic       step_below;         // N measured at coarse - 1
    logic       step_retried;
    logic       step_found;
    logic [2:0] short_run;
    logic [2:0] long_run;
    logic [4:0] kept_coarse;        // last locked codes, apart from the trial codes
    logic [7:0] kept_fine;

    logic       lost_rise;
    logic       go_cold;
    logic       go_relock;
    logic       go_warm;
    logic       gap_warm;
    logic       range_restart;
    logic       restore;
    logic       relock_timeout;
    logic       relock_progress;
    logic       result_at_end;
    logic       first_below;
    logic       retry_possible;
    logic [8:0] step_diff;
    logic [8:0] first_offset;
    logic [8:0] second_offset;
    logic       keep_first;
    logic [7:0] step_measured;

    // ENTRY TO EACH SEQUENCE
    // A gap before the first complete cold sequence runs the cold sequence again, and a gap while
    // codes are kept relocks from them, also during a relock. Only a search started with the input
    // running discards the kept codes, so a gap during a search with none kept runs the warm search.
    assign lost_rise      = lost && !lost_seen;
    assign go_cold        = !cmd_preset && ((state == START) || cmd_cold || (lost_rise && !calibrated));
    assign go_relock      = !cmd_preset && !go_cold && lost_rise && codes_valid;
    assign restore        = go_relock && !locked;
    assign gap_warm       = lost_rise && calibrated && !codes_valid;
    assign relock_timeout = relocking && !locked && (relock_count >= relock_limit);
    assign range_restart  = (state == TRACK) && fresh && ((too_short && short_run == 3'd3) ||
                                                          (too_long && long_run == 3'd3));
    assign go_warm        = !cmd_preset && !go_cold && !go_relock &&
                            (gap_warm || range_restart || relock_timeout ||
                             ((state == TRACK) && unreachable) ||
                             (((state == CHECK) || (state == WALK)) && check_fail));
    assign relock_progress = walk_start || walk_step ||
                             (((state == CHECK) || (state == WALK)) && coarse_done);

    // N AND THE FINAL PAIR
    // N is measured on the side where both fine codes stay in range, and a search that ends at
    // either end of the fine range gives none. The pair whose fine code lies nearer mid-range is
    // kept, so both carries have room.
    assign result_at_end  = (fine_result == 8'd0) || (fine_result == 8'd255);
    assign first_below    = (coarse == 5'd31) || ((coarse != 5'd0) && (fine_result < coarse_step));
    assign retry_possible = !step_retried && (step_below ? (search_coarse != 5'd31) : (search_coarse != 5'd0));
    assign step_diff      = step_below ? {1'b0, second_fine} - {1'b0, first_fine} : {1'b0, first_fine} - {1'b0, second_fine};
    assign first_offset   = (first_fine >= 8'd128) ? {1'b0, first_fine} - 9'd128 : 9'd128 - {1'b0, first_fine};
    assign second_offset  = (second_fine >= 8'd128) ? {1'b0, second_fine} - 9'd128 : 9'd128 - {1'b0, second_fine};
    assign keep_first     = !step_found || (first_offset <= second_offset);
    assign step_measured  = (step_diff[8] || step_diff == 9'd0) ? 8'd1 : step_diff[7:0];

    // ACTIONS
    always_comb begin
        coarse_sar_start   = 1'b0;
        coarse_check_start = 1'b0;
        coarse_load        = 1'b0;
        coarse_load_value  = preset_coarse;
        fine_sar_start     = 1'b0;
        fine_sar_short     = 1'b0;
        fine_center        = 1'b0;
        fine_load          = 1'b0;
        fine_load_value    = preset_fine;
        step_load          = 1'b0;
        step_value         = preset_step;
        trial_abort        = 1'b0;
        duty_search_start  = 1'b0;
        duty_rerun_start   = 1'b0;
        duty_rerun_settle  = 1'b0;
        duty_preset        = 1'b0;

        if (cmd_preset) begin
            coarse_load = 1'b1;
            fine_load   = 1'b1;
            step_load   = 1'b1;
            duty_preset = 1'b1;
            trial_abort = 1'b1;
        end else if (go_cold) begin
            coarse_sar_start  = 1'b1;
            fine_center       = 1'b1;
            duty_search_start = 1'b1;
        end else if (go_relock) begin
            // A relock from lock starts from the live codes less a probe still in flight.
            trial_abort       = 1'b1;
            coarse_load       = 1'b1;
            coarse_load_value = restore ? kept_coarse : coarse;
            fine_load         = 1'b1;
            fine_load_value   = restore ? kept_fine : fine;
        end else if (go_warm) begin
            // A duty search still running from the cold sequence goes on, unless a gap upset it.
            // After a gap the averager needs the full start wait.
            coarse_sar_start  = 1'b1;
            fine_center       = 1'b1;
            duty_rerun_start  = duty_done || gap_warm;
            duty_rerun_settle = gap_warm || relocking;
        end else begin
            case (state)
                COARSE: begin
                    if (coarse_done) begin
                        fine_sar_start = 1'b1;
                    end
                end
                FINE: begin
                    if (fine_done && !result_at_end) begin
                        coarse_load       = 1'b1;
                        coarse_load_value = first_below ? coarse - 5'd1 : coarse + 5'd1;
                        fine_sar_start    = 1'b1;
                    end
                end
                STEP: begin
                    if (fine_done && result_at_end && retry_possible) begin
                        coarse_load       = 1'b1;
                        coarse_load_value = step_below ? search_coarse + 5'd1 : search_coarse - 5'd1;
                        fine_sar_start    = 1'b1;
                    end
                end
                PICK: begin
                    if (step_found) begin
                        step_load  = 1'b1;
                        step_value = step_measured;
                    end
                    coarse_load       = 1'b1;
                    coarse_load_value = keep_first ? search_coarse : coarse;
                    fine_load         = 1'b1;
                    fine_load_value   = keep_first ? first_fine : second_fine;
                end
                CENTER: begin
                    if (convert_done) begin
                        coarse_check_start = 1'b1;
                        fine_center        = 1'b1;
                    end
                end
                CHECK, WALK: begin
                    if (coarse_done) begin
                        fine_sar_short = 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    assign convert     = (state == CENTER);
    assign track       = (state == TRACK);
    assign lock_enable  = (state == TRACK) && duty_done && !lost && !cmd_preset;
    assign duty_restart = go_relock;

    // STATE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            lost_seen     <= 1'b0;
            lost_clear    <= 1'b0;
            codes_done    <= 1'b0;
            calibrated    <= 1'b0;
            codes_valid   <= 1'b0;
            step_kept     <= 1'b0;
            short_run     <= '0;
            long_run      <= '0;
        end else begin
            lost_seen  <= lost;
            lost_clear <= lost;

            // Only a complete cold sequence, or a preset, calibrates the controller.
            if (cmd_preset) begin
                codes_done <= 1'b1;
                calibrated <= 1'b1;
            end else if (go_cold) begin
                codes_done <= 1'b0;
                calibrated <= 1'b0;
            end else if (go_warm) begin
                codes_done <= 1'b0;
            end else if (state == PICK) begin
                codes_done <= 1'b1;
            end else begin
                calibrated <= calibrated || (codes_done && duty_done);
            end

            // The host vouches for preset codes, so a gap before their first lock relocks from them.
            if (cmd_preset) begin
                codes_valid <= 1'b1;
            end else if (go_cold || go_warm) begin
                codes_valid <= 1'b0;
            end else if (locked) begin
                codes_valid <= 1'b1;
            end

            if (cmd_preset || step_corrected) begin
                step_kept <= 1'b0;
            end else if (state == PICK) begin
                step_kept <= !step_found;
            end

            // Only fresh readings count towards a range restart.
            if (state == TRACK && fresh && too_short) begin
                short_run <= (short_run == 3'd7) ? short_run : short_run + 3'd1;
            end else begin
                short_run <= '0;
            end
            if (state == TRACK && fresh && too_long) begin
                long_run <= (long_run == 3'd7) ? long_run : long_run + 3'd1;
            end else begin
                long_run <= '0;
            end

            if (cmd_preset) begin
                state <= TRACK;
            end else if (go_cold || go_warm) begin
                state <= COARSE;
            end else if (go_relock) begin
                state <= CENTER;
            end else begin
                case (state)
                    COARSE: if (coarse_done) state <= FINE;
                    FINE:   if (fine_done) state <= result_at_end ? PICK : STEP;
                    STEP:   if (fine_done && (!result_at_end || !retry_possible)) state <= PICK;
                    PICK:   state <= TRACK;
                    CENTER: if (convert_done) state <= CHECK;
                    CHECK: begin
                        if (walk_start) begin
                            state <= WALK;
                        end else if (coarse_done) begin
                            state <= REFINE;
                        end
                    end
                    WALK:   if (coarse_done) state <= REFINE;
                    REFINE: if (fine_done) state <= TRACK;
                    default: ;
                endcase
            end
        end
    end

    // RELOCK TIME-OUT
    // The time-out counts cycles without progress. Its clock runs only during a relock.
    logic relock_clk;
    touqgen_clock_gate relock_gate (
        .clk       (clk),
        .enable    (go_relock || relocking || !rst_n),
        .gated_clk (relock_clk)
    );

    always_ff @(posedge relock_clk or negedge rst_n) begin
        if (!rst_n) begin
            relocking    <= 1'b0;
            relock_count <= '0;
        end else if (cmd_preset) begin
            relocking <= 1'b0;
        end else if (go_relock) begin
            relocking    <= 1'b1;
            relock_count <= '0;
        end else if (go_cold || go_warm || locked) begin
            relocking <= 1'b0;
        end else if (relocking && relock_progress) begin
            relock_count <= '0;
        end else if (relocking && relock_count != 10'h3ff) begin
            relock_count <= relock_count + 10'd1;
        end
    end

    // KEPT CODES
    // Taken from the live codes as lock falls, on a gap or a drop, and from a preset.
    logic kept_clk;
    logic keep_live;
    assign keep_live = locked && (lost || lock_dropped);

    touqgen_clock_gate kept_gate (
        .clk       (clk),
        .enable    (cmd_preset || keep_live || !rst_n),
        .gated_clk (kept_clk)
    );

    always_ff @(posedge kept_clk or negedge rst_n) begin
        if (!rst_n) begin
            kept_coarse <= '0;
            kept_fine   <= 8'd128;
        end else if (cmd_preset) begin
            kept_coarse <= preset_coarse;
            kept_fine   <= preset_fine;
        end else if (keep_live) begin
            kept_coarse <= coarse;
            kept_fine   <= fine;
        end
    end

    // SEARCH RESULTS
    // Written only as a fine search ends in the cold or warm sequence.
    logic results_clk;
    logic sequence_step;
    assign sequence_step = !cmd_preset && !go_cold && !go_warm && !go_relock;

    touqgen_clock_gate results_gate (
        .clk       (clk),
        .enable    ((fine_done && ((state == FINE) || (state == STEP))) || !rst_n),
        .gated_clk (results_clk)
    );

    always_ff @(posedge results_clk or negedge rst_n) begin
        if (!rst_n) begin
            search_coarse <= '0;
            first_fine    <= 8'd128;
            second_fine   <= 8'd128;
            step_below    <= 1'b0;
            step_retried  <= 1'b0;
            step_found    <= 1'b0;
        end else if (sequence_step && fine_done) begin
            if (state == FINE) begin
                search_coarse <= coarse;
                first_fine    <= fine_result;
                second_fine   <= fine_result;
                step_below    <= first_below;
                step_retried  <= 1'b0;
                step_found    <= 1'b0;
            end else if (state == STEP) begin
                second_fine <= fine_result;
                if (!result_at_end) begin
                    step_found <= 1'b1;
                end else if (retry_possible) begin
                    step_below   <= !step_below;
                    step_retried <= 1'b1;
                end
            end
        end
    end

endmodule
