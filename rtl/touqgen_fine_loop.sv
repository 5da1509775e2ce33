// Fine code and coarse-step register with the fine search, tracking, carries and relock centring.
module touqgen_fine_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sar_start,
    input  logic       center,
    input  logic       abort,
    input  logic       load,
    input  logic [7:0] load_fine,
    input  logic       load_step,
    input  logic [7:0] load_step_value,
    input  logic       convert,
    input  logic       track,
    input  logic       slow,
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
    output logic       carry_down
);

    logic       searching;
    logic [2:0] bit_index;
    logic [1:0] phase;          // position in the four-cycle vote
    logic [1:0] votes;

    logic       sar_next;
    logic       sar_end;
    logic [7:0] cleared;
    logic [2:0] vote_total;
    logic       step_valid;
    logic       step_more;
    logic [8:0] half_step;
    logic       convert_down;
    logic       convert_up;

    assign sar_next    = searching && trial_done;
    assign sar_end     = sar_next && (bit_index == 3'd0);
    assign sar_done    = sar_end;
    assign sar_value   = trial_more ? fine : cleared;
    assign cleared     = fine & ~(8'd1 << bit_index);
    assign trial_start = sar_start || (sar_next && !sar_end);

    // TRACKING STEP
    // Once locked, one step is taken per four cycles on a vote of four, and a tie holds the code.
    assign vote_total = {1'b0, votes} + {2'b0, up};
    always_comb begin
        step_valid = 1'b0;
        step_more  = up;
        if (track && !searching) begin
            if (!slow) begin
                step_valid = 1'b1;
            end else if (phase == 2'd3) begin
                step_valid = (vote_total != 3'd2);
                step_more  = (vote_total > 3'd2);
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine        <= 8'd128;
            coarse_step <= 8'd80;
            searching   <= 1'b0;
            bit_index   <= '0;
            phase       <= '0;
            votes       <= '0;
        end else begin
            if (load_step) begin
                coarse_step <= load_step_value;
            end

            if (load) begin
                searching <= 1'b0;
                fine      <= load_fine;
            end else if (sar_start) begin
                searching <= 1'b1;
                fine      <= 8'd128;
                bit_index <= 3'd7;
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
                    fine      <= (trial_more ? fine : cleared) | (8'd1 << (bit_index - 3'd1));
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
                end else if (step_more && fine != 8'd255) begin
                    fine <= fine + 8'd1;
                end else if (!step_more && fine != 8'd0) begin
                    fine <= fine - 8'd1;
                end
            end

            // VOTE
            if (track && slow && !searching) begin
                phase <= phase + 2'd1;
                votes <= (phase == 2'd3) ? 2'd0 : votes + {1'b0, up};
            end else begin
                phase <= '0;
                votes <= '0;
            end
        end
    end

endmodule
