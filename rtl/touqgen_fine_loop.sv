// Fine code and coarse-step register with the fine search, tracking and its decision runs, carries, N correction and relock centring.
module touqgen_fine_loop #(
    parameter int LOOP_DELAY = 3    // controller cycles from a code update to the first decision taken under it
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sar_start,
    input  logic       sar_short,       // relock search with the top bit already known
    input  logic       sar_top,         // that top bit
    input  logic       center,
    input  logic       abort,
    input  logic       load,
    input  logic [7:0] load_fine,
    input  logic       load_step,
    input  logic [7:0] load_step_value,
    input  logic       convert,
    input  logic       track,
    input  logic       slow,
    input  logic       fresh,           // the decision was taken under the codes of the last load
    input  logic       up,
    input  logic       coarse_top,
    input  logic       coarse_bottom,
    input  logic       trial_done,
    input  logic       trial_more,
    output logic       trial_start,
    output logic [7:0] fine,
    output logic [7:0] coarse_step,   // N, the coarse step in fine steps
    output logic       sar_done,
    output logic [7:0] sar_value,     // result written as the search ends
    output logic       convert_done,
    output logic       carry_up,
    output logic       carry_down,
    output logic       step_corrected,
    output logic [7:0] held_fine,       // the fine code without a probe still in the decision lag
    output logic       run_lost,        // a run of same-sign decisions that lock cannot make
    output logic       unreachable      // two coarse steps of tracking without the decisions turning
);

    // Locked steps come once every LOOP_DELAY + 1 cycles, on a vote of the last four decisions, so
    // that two of them were taken after the previous step whatever the loop delay. A tie holds the
    // code at a loop delay of 3. At 4 a held tie would keep each code of the limit cycle for two
    // periods of five cycles, too long for the fast loss check, so there a tie whose two decisions
    // under the current code agree follows them.
    localparam logic [2:0] LAST_PHASE        = 3'(LOOP_DELAY);
    localparam logic [2:0] FIRST_VOTE        = 3'(LOOP_DELAY - 3);
    localparam bit         TIE_FOLLOWS_FRESH = (LOOP_DELAY > 3);

    // Runs of same-sign decisions. The locked limit cycle makes runs of up to LIMIT_RUN decisions.
    // A run that reaches PROBE_RUN steps the code by PROBE codes at once, and one that goes on to
    // LOST_RUN, where the decisions have shown the probe twice, drops the lock. LOST_RUN keeps the
    // drop within 16 cycles of a step, of which the detector's retiming, the synchronizer and the
    // lock flag take 3. Noise ends a run soon after the probe, which is then taken back. The run
    // that dropped the lock goes on at two codes a cycle until the decisions turn. Runs start with
    // the first fresh decision after a code load.
    localparam logic [4:0] LIMIT_RUN = TIE_FOLLOWS_FRESH ? 5'(LOOP_DELAY + 1) : 5'(2 * LOOP_DELAY + 2);
    localparam logic [4:0] LOST_RUN  = 5'd13;
    localparam logic [4:0] PROBE_RUN = LOST_RUN - 5'(LOOP_DELAY) - 5'd1;
    localparam logic [3:0] PROBE     = 4'd4;

    logic       searching;
    logic [2:0] bit_index;
    logic [2:0] last_bit;
    logic [2:0] phase;          // position in the vote period
    logic [1:0] votes;
    logic       last_up;        // the decision of the cycle before

    logic       sar_next;
    logic       sar_end;
    logic [7:0] cleared;
    logic [7:0] kept;
    logic [2:0] vote_total;
    logic       fresh_tie;
    logic       step_valid;
    logic       step_more;
    logic [3:0] step_size;
    logic [LOOP_DELAY-1:0] probe_lag;  // cycles of the decision lag that took or gave back the probe
    logic       probed;         // this run took the probe
    logic [LOOP_DELAY-1:0] carry_lag;  // cycles of the decision lag that carried at an end
    logic       probe;
    logic       pinned;
    logic       near_end;
    logic       end_carry;
    logic       take_back;
    logic       sprinting;
    logic [4:0] run;
    logic       run_up;
    logic [4:0] run_next;
    logic [8:0] unturned;       // fine steps since the decisions last turned
    logic [8:0] half_step;
    logic       convert_down;
    logic       convert_up;

    // A short search stops one bit early and takes the middle of the two codes left.
    assign sar_next    = searching && trial_done;
    assign sar_end     = sar_next && (bit_index == last_bit);
    assign sar_done    = sar_end;
    assign cleared     = fine & ~(8'd1 << bit_index);
    assign kept        = trial_more ? fine : cleared;
    assign sar_value   = (last_bit == 3'd0) ? kept : (kept | 8'd1);
    assign trial_start = sar_start || sar_short || (sar_next && !sar_end);

    // RUNS
    assign run_next    = (run != 5'd0 && up == run_up) ? ((run == 5'd31) ? run : run + 5'd1) : 5'd1;
    assign run_lost    = track && !searching && fresh && (run_next >= LOST_RUN) &&
                         !(slow && (near_end || carry_lag != '0));
    assign unreachable = track && !searching && fresh && (unturned >= {coarse_step, 1'b0});

    // TRACKING STEP
    // Once locked, one step is taken per vote period on a vote of four.
    assign vote_total = {1'b0, votes} + {2'b0, up};
    assign fresh_tie  = TIE_FOLLOWS_FRESH && (vote_total == 3'd2) && (up == last_up);

    // A long run that meets an end of the fine range waits there until the decisions show the end
    // code and then carries at once, so that N can be measured from where the carry happened. The
    // wait and the carry's own lag do not count towards a lost lock. No probe is taken that the
    // end would cut short, so a run within a probe of the end does not count either.
    assign pinned    = up ? (fine == 8'd255 && !coarse_top) : (fine == 8'd0 && !coarse_bottom);
    assign near_end  = up ? (fine > 8'd255 - {4'd0, PROBE} && !coarse_top) :
                            (fine < {4'd0, PROBE} && !coarse_bottom);
    assign probe     = slow && (run_next == PROBE_RUN) && !near_end;
    assign end_carry = slow && (run_next > LIMIT_RUN) && pinned && (probe_lag == '0);
    assign take_back = slow && (run_next == 5'd1) && probed;
    assign held_fine = !probed ? fine : (run_up ? fine - {4'd0, PROBE} : fine + {4'd0, PROBE});
    always_comb begin
        step_valid = 1'b0;
        step_more  = up;
        step_size  = 4'd1;
        if (track && !searching) begin
            if (!slow) begin
                step_valid = 1'b1;
                step_size  = (sprinting && run_next != 5'd1) ? 4'd2 : 4'd1;
            end else if (take_back || probe) begin
                step_valid = 1'b1;
                step_size  = PROBE;
            end else if (end_carry) begin
                step_valid = 1'b1;
            end else if (phase == LAST_PHASE && probe_lag == '0) begin
                step_valid = (vote_total != 3'd2) || fresh_tie;
                step_more  = fresh_tie ? up : (vote_total > 3'd2);
            end
        end
    end

    // RELOCK CENTRING
    assign half_step    = {2'b0, coarse_step[7:1]};
    assign convert_down = ({1'b0, fine} > 9'd128 + half_step) && !coarse_top;
    assign convert_up   = ({1'b0, fine} + half_step < 9'd128) && !coarse_bottom;
    assign convert_done = convert && !convert_down && !convert_up;

    // CARRIES
    always_comb begin
        carry_up   = 1'b0;
        carry_down = 1'b0;
        if (convert) begin
            carry_up   = convert_down;
            carry_down = !convert_down && convert_up;
        end else if (step_valid) begin
            carry_up   = step_more && (fine == 8'd255) && !coarse_top;
            carry_down = !step_more && (fine == 8'd0) && !coarse_bottom;
        end
    end

    // N AFTER A CARRY
    // A carry in lock stands for one fine step past the end, so the settled fine code after it gives
    // N directly: 255.5 less the code after a carry up, the code plus 0.5 after a carry down. The
    // code is first let walk until it turns back in lock, then averaged over 64 locked cycles, and
    // the average is taken only when the code stayed within four steps, which puts N within half a code.
    typedef enum logic [1:0] {
        MEASURE_IDLE,
        MEASURE_SETTLE,
        MEASURE_AVERAGE
    } measure_t;

    logic        tracking_carry;
    logic        fine_step_up;
    logic        fine_step_down;
    measure_t    measure;
    logic        measure_after_up;     // the carry moved the coarse code up
    logic        walk_known;
    logic        walk_rising;
    logic [7:0]  settle_count;
    logic [5:0]  average_count;
    logic [13:0] fine_sum;
    logic [7:0]  fine_low;
    logic [7:0]  fine_high;
    logic [7:0]  low_total;
    logic [7:0]  high_total;
    logic        measure_abort;
    logic        turned_back;
    logic        settle_over;
    logic        average_end;
    logic [13:0] sum_total;
    logic [8:0]  step_new;
    logic        average_tight;

    assign tracking_carry = step_valid && !convert && (carry_up || carry_down) && slow;
    assign fine_step_up   = step_valid && !carry_up && !carry_down && step_more && fine != 8'd255;
    assign fine_step_down = step_valid && !carry_up && !carry_down && !step_more && fine != 8'd0;
    assign measure_abort  = !track || searching || load || sar_start || sar_short || center;
    assign turned_back    = walk_known && (walk_rising ? fine_step_down : fine_step_up);
    assign settle_over    = slow && (turned_back || (settle_count == 8'd255));
    assign average_end    = (measure == MEASURE_AVERAGE) && (average_count == 6'd63);
    assign sum_total      = fine_sum + {6'd0, fine};
    assign step_new       = measure_after_up ? 9'((15'd16384 - {1'b0, sum_total}) >> 6) :
                                               9'(({1'b0, sum_total} + 15'd64) >> 6);
    assign low_total      = (fine < fine_low) ? fine : fine_low;
    assign high_total     = (fine > fine_high) ? fine : fine_high;
    assign average_tight  = (high_total - low_total <= 8'd4);
    assign step_corrected = average_end && slow && !measure_abort && average_tight && !tracking_carry &&
                            (step_new != 9'd0) && !step_new[8];

    // The measurement is clocked only from a carry until it ends.
    logic measure_clk;
    touqgen_clock_gate measure_gate (
        .clk       (clk),
        .enable    (tracking_carry || (measure != MEASURE_IDLE) || !rst_n),
        .gated_clk (measure_clk)
    );

    always_ff @(posedge measure_clk or negedge rst_n) begin
        if (!rst_n) begin
            measure          <= MEASURE_IDLE;
            measure_after_up <= 1'b0;
            walk_known       <= 1'b0;
            walk_rising      <= 1'b0;
            settle_count     <= '0;
            average_count    <= '0;
            fine_sum         <= '0;
            fine_low         <= '0;
            fine_high        <= '0;
        end else if (tracking_carry) begin
            measure          <= MEASURE_SETTLE;
            measure_after_up <= carry_up;
            walk_known       <= 1'b0;
            settle_count     <= '0;
        end else if (measure_abort) begin
            measure <= MEASURE_IDLE;
        end else if (measure == MEASURE_AVERAGE && !slow) begin
            // A carry that jumps far enough to drop the lock is measured once lock is back.
            measure      <= MEASURE_SETTLE;
            walk_known   <= 1'b0;
            settle_count <= '0;
        end else if (measure == MEASURE_SETTLE) begin
            if (settle_count != 8'd255) begin
                settle_count <= settle_count + 8'd1;
            end
            if (!walk_known && (fine_step_up || fine_step_down)) begin
                walk_known  <= 1'b1;
                walk_rising <= fine_step_up;
            end
            if (settle_over) begin
                measure       <= MEASURE_AVERAGE;
                average_count <= '0;
                fine_sum      <= '0;
                fine_low      <= fine;
                fine_high     <= fine;
            end
        end else if (measure == MEASURE_AVERAGE) begin
            // A spread wider than the limit cycle starts the average again.
            if (average_end) begin
                if (average_tight) begin
                    measure <= MEASURE_IDLE;
                end else begin
                    average_count <= '0;
                    fine_sum      <= '0;
                    fine_low      <= fine;
                    fine_high     <= fine;
                end
            end else begin
                average_count <= average_count + 6'd1;
                fine_sum      <= sum_total;
                fine_low      <= low_total;
                fine_high     <= high_total;
            end
        end
    end

    // CODES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine        <= 8'd128;
            coarse_step <= 8'd80;
            searching   <= 1'b0;
            bit_index   <= '0;
            last_bit    <= '0;
            phase       <= '0;
            votes       <= '0;
            last_up     <= 1'b0;
        end else begin
            last_up <= up;

            // An N of 0 would make every tracking step count as unreachable, so it loads as 1.
            if (load_step) begin
                coarse_step <= (load_step_value == 8'd0) ? 8'd1 : load_step_value;
            end else if (step_corrected) begin
                coarse_step <= step_new[7:0];
            end

            if (load) begin
                searching <= 1'b0;
                fine      <= load_fine;
            end else if (sar_start) begin
                searching <= 1'b1;
                fine      <= 8'd128;
                bit_index <= 3'd7;
                last_bit  <= 3'd0;
            end else if (sar_short) begin
                searching <= 1'b1;
                fine      <= {sar_top, 7'b1000000};
                bit_index <= 3'd6;
                last_bit  <= 3'd1;
            end else if (center) begin
                searching <= 1'b0;
                fine      <= 8'd128;
            end else if (abort) begin
                searching <= 1'b0;
            end else if (sar_next) begin
                if (sar_end) begin
                    searching <= 1'b0;
                    fine      <= sar_value;
                end else begin
                    fine      <= kept | (8'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                end
            end else if (convert) begin
                if (carry_up) begin
                    fine <= fine - coarse_step;
                end else if (carry_down) begin
                    fine <= fine + coarse_step;
                end
            end else if (step_valid) begin
                // A carry moves the fine code back by N in the same update as the coarse step.
                if (carry_up) begin
                    fine <= 8'd0 - coarse_step;
                end else if (carry_down) begin
                    fine <= coarse_step - 8'd1;
                end else if (fine_step_up) begin
                    fine <= (fine > 8'd255 - {4'd0, step_size}) ? 8'd255 : fine + {4'd0, step_size};
                end else if (fine_step_down) begin
                    fine <= (fine < {4'd0, step_size}) ? 8'd0 : fine - {4'd0, step_size};
                end
            end

            // VOTE
            if (track && slow && !searching) begin
                phase <= (phase == LAST_PHASE) ? 3'd0 : phase + 3'd1;
                if (phase == LAST_PHASE) begin
                    votes <= 2'd0;
                end else if (phase + 3'd1 > FIRST_VOTE) begin  // phase >= FIRST_VOTE, which lint calls constant at 0
                    votes <= votes + {1'b0, up};
                end
            end else begin
                phase <= '0;
                votes <= '0;
            end
        end
    end

    // RUN AND DISTANCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {run, run_up, probe_lag, carry_lag, probed, sprinting, unturned} <= '0;
        end else if (!track || searching || !fresh) begin
            {run, run_up, probe_lag, carry_lag, probed, sprinting, unturned} <= '0;
        end else begin
            run       <= run_next;
            run_up    <= up;
            // The decisions in the lag of a probe given back were taken under the probe, and the
            // vote counting them would step away from the lock.
            probe_lag <= {probe_lag[LOOP_DELAY-2:0], probe || take_back};
            carry_lag <= {carry_lag[LOOP_DELAY-2:0], end_carry};
            probed    <= (probed || probe) && (run_next != 5'd1);
            sprinting <= (sprinting || (slow && run_lost)) && (run_next != 5'd1);
            if (run_next == 5'd1) begin
                unturned <= '0;
            end else if (step_valid && unturned < 9'd508) begin
                unturned <= unturned + {5'd0, step_size};
            end
        end
    end

endmodule
