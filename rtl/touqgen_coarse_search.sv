// Coarse code register with its successive approximation and the relock check of three codes.
module touqgen_coarse_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sar_start,
    input  logic       check_start,
    input  logic       abort,
    input  logic       load,
    input  logic [4:0] load_value,
    input  logic       step_up,
    input  logic       step_down,
    input  logic       trial_done,
    input  logic       trial_more,
    input  logic       trial_in_range,
    output logic       trial_start,
    output logic [4:0] coarse,
    output logic       done,
    output logic       check_fail
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CHECK
    } mode_t;

    mode_t      mode;
    logic [2:0] bit_index;
    logic [4:0] check_last;      // highest code of the check
    logic       have_up;         // an in-range code that wants more delay
    logic [4:0] pick_up;
    logic       have_down;       // the lowest in-range code that wants less
    logic [4:0] pick_down;

    logic       search_next;
    logic       search_end;
    logic       check_next;
    logic       check_end;
    logic       take_up;
    logic       take_down;
    logic [4:0] cleared;

    assign search_next = (mode == SEARCH) && trial_done;
    assign search_end  = search_next && (bit_index == 3'd0);
    assign check_next  = (mode == CHECK) && trial_done;
    assign check_end   = check_next && (coarse == check_last);
    assign take_up     = check_next && trial_in_range && trial_more;
    assign take_down   = check_next && trial_in_range && !trial_more && !have_down;
    assign cleared     = coarse & ~(5'd1 << bit_index);

    assign trial_start = sar_start || check_start ||
                         (search_next && !search_end) || (check_next && !check_end);

    // CHOICE AFTER THE CHECK
    // The highest code that still wants more delay is taken first, so the fine search climbs from its centre.
    always_comb begin
        done       = search_end || check_end;
        check_fail = 1'b0;
        if (check_end && !(have_up || take_up) && !(have_down || take_down)) begin
            check_fail = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= IDLE;
            coarse     <= '0;
            bit_index  <= '0;
            check_last <= '0;
            have_up    <= 1'b0;
            pick_up    <= '0;
            have_down  <= 1'b0;
            pick_down  <= '0;
        end else if (load) begin
            mode   <= IDLE;
            coarse <= load_value;
        end else if (sar_start) begin
            mode      <= SEARCH;
            coarse    <= 5'b10000;
            bit_index <= 3'd4;
        end else if (check_start) begin
            // CHECK ORDER
            mode       <= CHECK;
            coarse     <= (coarse == 5'd0) ? 5'd0 : coarse - 5'd1;
            check_last <= (coarse == 5'd31) ? 5'd31 : coarse + 5'd1;
            have_up    <= 1'b0;
            have_down  <= 1'b0;
        end else if (abort) begin
            mode <= IDLE;
        end else if (search_next) begin
            if (search_end) begin
                mode   <= IDLE;
                coarse <= trial_more ? coarse : cleared;
            end else begin
                coarse    <= (trial_more ? coarse : cleared) | (5'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
            end
        end else if (check_next) begin
            if (take_up) begin
                have_up <= 1'b1;
                pick_up <= coarse;
            end
            if (take_down) begin
                have_down <= 1'b1;
                pick_down <= coarse;
            end
            if (check_end) begin
                mode <= IDLE;
                if (take_up) begin
                    coarse <= coarse;
                end else if (have_up) begin
                    coarse <= pick_up;
                end else if (have_down) begin
                    coarse <= pick_down;
                end
            end else begin
                coarse <= coarse + 5'd1;
            end
        end else if (step_up && coarse != 5'd31) begin
            coarse <= coarse + 5'd1;
        end else if (step_down && coarse != 5'd0) begin
            coarse <= coarse - 5'd1;
        end
    end

endmodule
