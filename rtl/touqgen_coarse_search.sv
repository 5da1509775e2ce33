// Coarse code register with its successive approximation, the relock check of three codes and the walk beyond them.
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
    input  logic [4:0] walk_limit,     // walk trials allowed past the three checked codes
    input  logic       trial_done,
    input  logic       trial_more,
    input  logic       trial_in_range,
    output logic       trial_start,
    output logic       trial_brief,
    output logic [4:0] coarse,
    output logic       done,
    output logic       picked_more,    // the chosen code wants more delay at fine code 128
    output logic       walk_start,
    output logic       walk_step,
    output logic       check_fail
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        CHECK,
        WALK
    } mode_t;

    mode_t      mode;
    logic [2:0] bit_index;
    logic [4:0] check_first;     // lowest code of the check
    logic [4:0] check_last;      // highest code of the check
    logic       all_more;        // every checked code so far wants more delay
    logic       all_less;        // every checked code so far wants less
    logic       have_up;         // an in-range code that wants more delay
    logic [4:0] pick_up;
    logic       have_down;       // the lowest in-range code that wants less
    logic [4:0] pick_down;
    logic       walk_up;
    logic [4:0] walk_count;

    logic       search_next;
    logic       search_end;
    logic       check_next;
    logic       check_end;
    logic       take_up;
    logic       take_down;
    logic       more_so_far;
    logic       less_so_far;
    logic       walk_on_up;
    logic       walk_on_down;
    logic       walk_next;
    logic       flip;
    logic       walk_bound;
    logic       walk_end;
    logic       walk_pick;
    logic [4:0] cleared;

    assign search_next = (mode == SEARCH) && trial_done;
    assign search_end  = search_next && (bit_index == 3'd0);
    assign check_next  = (mode == CHECK) && trial_done;
    assign check_end   = check_next && (coarse == check_last);
    assign take_up     = check_next && trial_in_range && trial_more;
    assign take_down   = check_next && trial_in_range && !trial_more && !have_down;
    assign cleared     = coarse & ~(5'd1 << bit_index);

    // WALK DECISION
    // When all three checked codes read the same side, the check goes on one code at a time in that
    // direction with brief trials until the verdict flips.
    assign more_so_far  = all_more && trial_more;
    assign less_so_far  = all_less && !trial_more;
    assign walk_on_up   = check_end && more_so_far && (check_last != 5'd31) && (walk_limit != 5'd0);
    assign walk_on_down = check_end && less_so_far && (check_first != 5'd0) && (walk_limit != 5'd0);
    assign walk_start   = walk_on_up || walk_on_down;

    assign walk_next  = (mode == WALK) && trial_done;
    assign flip       = walk_next && (trial_more != walk_up);
    assign walk_bound = walk_up ? (coarse == 5'd31) : (coarse == 5'd0);
    assign walk_end   = walk_next && (flip || walk_bound || (walk_count >= walk_limit));
    assign walk_pick  = flip || (walk_bound && trial_in_range);
    assign walk_step  = walk_next && !walk_end;

    assign trial_start = sar_start || check_start || walk_start || walk_step ||
                         (search_next && !search_end) || (check_next && !check_end);
    assign trial_brief = walk_start || walk_step;

    // CHOICE AFTER THE CHECK
    // The highest code that still wants more delay is taken first. Its balance then lies above fine
    // code 128, so the short fine search starts with the top bit set.
    always_comb begin
        done        = search_end;
        check_fail  = 1'b0;
        picked_more = 1'b1;
        if (check_end && !walk_start) begin
            done        = (have_up || take_up) || (have_down || take_down);
            check_fail  = !done;
            picked_more = have_up || take_up;
        end
        if (walk_end) begin
            done        = walk_pick;
            check_fail  = !walk_pick;
            picked_more = flip || trial_more;
        end
    end

    // SEARCH CLOCK
    // In lock the register is idle except for a carry, so its clock runs only then and in a search.
    logic search_clk;
    touqgen_clock_gate search_gate (
        .clk       (clk),
        .enable    (load || sar_start || check_start || abort || (mode != IDLE) || step_up || step_down || !rst_n),
        .gated_clk (search_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= IDLE;
            coarse      <= '0;
            bit_index   <= '0;
            check_first <= '0;
            check_last  <= '0;
            all_more    <= 1'b0;
            all_less    <= 1'b0;
            have_up     <= 1'b0;
            pick_up     <= '0;
            have_down   <= 1'b0;
            pick_down   <= '0;
            walk_up     <= 1'b0;
            walk_count  <= '0;
        end else if (load) begin
            mode   <= IDLE;
            coarse <= load_value;
        end else if (sar_start) begin
            mode      <= SEARCH;
            coarse    <= 5'b10000;
            bit_index <= 3'd4;
        end else if (check_start) begin
            // CHECK ORDER
            mode        <= CHECK;
            coarse      <= (coarse == 5'd0) ? 5'd0 : coarse - 5'd1;
            check_first <= (coarse == 5'd0) ? 5'd0 : coarse - 5'd1;
            check_last  <= (coarse == 5'd31) ? 5'd31 : coarse + 5'd1;
            all_more    <= 1'b1;
            all_less    <= 1'b1;
            have_up     <= 1'b0;
            have_down   <= 1'b0;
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
            all_more <= more_so_far;
            all_less <= less_so_far;
            if (take_up) begin
                have_up <= 1'b1;
                pick_up <= coarse;
            end
            if (take_down) begin
                have_down <= 1'b1;
                pick_down <= coarse;
            end
            if (walk_start) begin
                mode       <= WALK;
                walk_up    <= walk_on_up;
                walk_count <= 5'd1;
                coarse     <= walk_on_up ? check_last + 5'd1 : check_first - 5'd1;
            end else if (check_end) begin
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
        end else if (walk_next) begin
            // A walk up keeps the last code that wanted more, a walk down the first one that does.
            if (walk_end) begin
                mode <= IDLE;
                if (flip && walk_up) begin
                    coarse <= coarse - 5'd1;
                end
            end else begin
                walk_count <= walk_count + 5'd1;
                coarse     <= walk_up ? coarse + 5'd1 : coarse - 5'd1;
            end
        end else if (step_up && coarse != 5'd31) begin
            coarse <= coarse + 5'd1;
        end else if (step_down && coarse != 5'd0) begin
            coarse <= coarse - 5'd1;
        end
    end

endmodule
