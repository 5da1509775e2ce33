// Duty-cycle loop: chopped signed search of the receiver code, then slow tracking.
module touqgen_duty_loop #(
    // Waits in controller cycles at 150 MHz, each including three cycles of comparator and
    // decision pipeline. The redundant steps of 8 and 4 undo a wrong decision taken within 12 codes
    // of the flip code on the steps down to the first 8, and within 4 codes on the second 8 and the
    // first 4, so the waits before those decisions settle the residual of the start (50 duty
    // points, 316 codes) and of all earlier steps to 11.5 and 3.5 codes, and the later waits, also
    // used with chop high, settle it to about half a code. The slow corner's averager (poles at
    // 61.1, 7.8 and 3.7 ns) sets them, and the slower ladder fitted for the loop model also meets
    // the first two bounds.
    parameter int WAIT_START   = 40,
    parameter int WAIT_64      = 28,
    parameter int WAIT_32      = 22,
    parameter int WAIT_16      = 16,
    parameter int WAIT_8       = 22,
    parameter int WAIT_4       = 25,
    parameter int WAIT_2       = 18,
    parameter int WAIT_1       = 12,
    parameter int CHOP_WAIT_16 = 36,
    parameter int CHOP_WAIT_8  = 30,
    parameter int WAIT_CHOP    = 4,
    parameter int WAIT_RESTART = 64    // a rail to half a code at the slow corner's 61 ns, also at 600 MHz
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              search_start,   // from code 0
    input  logic              rerun_start,    // from the kept code
    input  logic              rerun_settle,   // the averager was disturbed, so the rerun waits as long as a search
    input  logic              preset,
    input  logic              restart,        // the input is back after a gap
    input  logic signed [7:0] preset_code,
    input  logic [7:0]        track_period,
    input  logic              duty_hi,
    output logic signed [7:0] code,
    output logic [6:0]        dcc_pu,
    output logic [6:0]        dcc_pd,
    output logic              chop,
    output logic              fault,
    output logic              done,
    output logic              ready           // done, and the averager settled after a gap
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TRACK
    } mode_t;

    localparam logic signed [8:0] TOP    = 9'sd127;
    localparam logic signed [8:0] BOTTOM = -9'sd127;

    mode_t             mode;
    logic [3:0]        step_index;
    logic [6:0]        wait_count;
    logic signed [7:0] first_code;     // flip code found with chop low
    logic              first_fault;
    logic [7:0]        track_count;
    logic              track_high;     // decision taken with chop low
    logic signed [8:0] target;         // code that tracking walks to
    logic [7:0]        band;           // half the distance of the two flip codes
    logic [1:0]        agreed;         // last period: both chop states agreed, and their reading
    logic              quick;          // back from a gap: a step every short period until the balance
    logic              quick_known;
    logic              quick_high;     // reading of the first quick period
    logic              quick_walk;     // the chop states parted, so the code walks past the band

    logic signed [7:0] code_next;
    logic              chop_next;
    logic              fault_next;
    logic              done_next;
    mode_t             mode_next;
    logic [3:0]        step_index_next;
    logic [6:0]        wait_next;
    logic signed [7:0] first_code_next;
    logic              first_fault_next;
    logic [7:0]        track_count_next;
    logic              track_high_next;
    logic signed [8:0] target_next;
    logic [7:0]        band_next;
    logic [1:0]        agreed_next;
    logic              quick_next;
    logic              quick_known_next;
    logic              quick_high_next;
    logic              quick_walk_next;
    logic              quick_step;

    // STEP SCHEDULE
    // Steps 0 to 8 are the search with chop low (redundant steps of 8 and 4), step 9 rounds it.
    // Steps 10 to 14 search again with chop high from that code, step 15 rounds, and the mean
    // of the two flip codes is applied. A one-bit comparator keeps its offset under chopping,
    // so only the mean of the two flip codes cancels it. A rerun from the kept code starts at
    // step 1, which reaches 75 codes either way.
    logic [6:0] step_size;
    logic [6:0] step_wait;
    always_comb begin
        case (step_index)
            4'd0:    step_size = 7'd64;
            4'd1:    step_size = 7'd32;
            4'd2:    step_size = 7'd16;
            4'd3:    step_size = 7'd8;
            4'd4:    step_size = 7'd8;
            4'd5:    step_size = 7'd4;
            4'd6:    step_size = 7'd4;
            4'd7:    step_size = 7'd2;
            4'd8:    step_size = 7'd1;
            4'd10:   step_size = 7'd16;
            4'd11:   step_size = 7'd8;
            4'd12:   step_size = 7'd4;
            4'd13:   step_size = 7'd2;
            4'd14:   step_size = 7'd1;
            default: step_size = 7'd0;
        endcase

        case (step_index)
            4'd0:               step_wait = 7'(WAIT_64);
            4'd1:               step_wait = 7'(WAIT_32);
            4'd2:               step_wait = 7'(WAIT_16);
            4'd3, 4'd4:         step_wait = 7'(WAIT_8);
            4'd5, 4'd6, 4'd12:  step_wait = 7'(WAIT_4);
            4'd7, 4'd13:        step_wait = 7'(WAIT_2);
            4'd10:              step_wait = 7'(CHOP_WAIT_16);
            4'd11:              step_wait = 7'(CHOP_WAIT_8);
            default:            step_wait = 7'(WAIT_1);
        endcase
    end

    // Periods under 16 cycles are widened so that both chop decisions fit.
    logic [7:0] period;
    assign period = (quick || track_period < 8'd16) ? 8'd16 : track_period;

    // CODE ARITHMETIC
    logic signed [8:0] wide;
    logic signed [8:0] stepped;
    logic signed [8:0] rounded;
    logic signed [8:0] sum;
    logic signed [7:0] mean;
    logic signed [8:0] spread;
    logic signed [8:0] retarget_low;
    logic signed [8:0] retarget_high;
    logic              at_top;
    logic              at_bottom;
    always_comb begin
        wide      = 9'(code);
        stepped   = duty_hi ? wide - $signed({2'b0, step_size}) : wide + $signed({2'b0, step_size});
        if (stepped > TOP) begin
            stepped = TOP;
        end else if (stepped < BOTTOM) begin
            stepped = BOTTOM;
        end
        at_top    = (wide == TOP);
        at_bottom = (wide == BOTTOM);
        rounded   = (duty_hi || at_top) ? wide : wide + 9'sd1;

        // Each flip code is the lowest code that reads high, half a code above its threshold on
        // average, so the mean is rounded down.
        sum       = 9'(first_code) + rounded;
        mean      = 8'(sum >>> 1);
        spread    = rounded - 9'(first_code);
        if (spread < 9'sd0) begin
            spread = -spread;
        end
        retarget_low  = wide - 9'sd1 - $signed({1'b0, band});
        retarget_high = wide + 9'sd1 + $signed({1'b0, band});
        if (retarget_low < BOTTOM) begin
            retarget_low = BOTTOM;
        end
        if (retarget_high > TOP) begin
            retarget_high = TOP;
        end
    end

    // SEQUENCE
    always_comb begin
        mode_next        = mode;
        code_next        = code;
        chop_next        = chop;
        fault_next       = fault;
        done_next        = done;
        step_index_next  = step_index;
        wait_next        = wait_count;
        first_code_next  = first_code;
        first_fault_next = first_fault;
        track_count_next = track_count;
        track_high_next  = track_high;
        target_next      = target;
        band_next        = band;
        agreed_next      = agreed;
        quick_next       = quick;
        quick_known_next = quick_known;
        quick_high_next  = quick_high;
        quick_walk_next  = quick_walk;
        quick_step       = 1'b0;

        if (preset) begin
            mode_next        = TRACK;
            wait_next        = '0;
            code_next        = (preset_code == -8'sd128) ? -8'sd127 : preset_code;
            chop_next        = 1'b0;
            fault_next       = 1'b0;
            done_next        = 1'b1;
            track_count_next = '0;
            target_next      = (preset_code == -8'sd128) ? BOTTOM : 9'(preset_code);
            band_next        = '0;
            agreed_next      = '0;
            quick_next       = 1'b0;
            quick_walk_next  = 1'b0;
        end else if (search_start) begin
            mode_next        = SEARCH;
            code_next        = '0;
            chop_next        = 1'b0;
            fault_next       = 1'b0;
            done_next        = 1'b0;
            step_index_next  = '0;
            wait_next        = 7'(WAIT_START);
            first_fault_next = 1'b0;
            quick_next       = 1'b0;
            quick_walk_next  = 1'b0;
        end else if (rerun_start) begin
            mode_next        = SEARCH;
            chop_next        = 1'b0;
            fault_next       = 1'b0;
            done_next        = 1'b0;
            step_index_next  = 4'd1;
            wait_next        = rerun_settle ? 7'(WAIT_START) : 7'(WAIT_1);
            first_fault_next = 1'b0;
            quick_next       = 1'b0;
            quick_walk_next  = 1'b0;
        end else if (mode == SEARCH) begin
            if (wait_count != 7'd0) begin
                wait_next = wait_count - 7'd1;
            end else if (step_index == 4'd9) begin
                // A code held at an end with the comparator on the same side is a fault.
                first_code_next  = 8'(rounded);
                first_fault_next = (at_top && !duty_hi) || (at_bottom && duty_hi);
                code_next        = 8'(rounded);
                chop_next        = 1'b1;
                step_index_next  = 4'd10;
                wait_next        = (rounded != wide) ? 7'(WAIT_1) : 7'(WAIT_CHOP);
            end else if (step_index == 4'd15) begin
                mode_next        = TRACK;
                code_next        = mean;
                target_next      = 9'(mean);
                band_next        = 8'(spread >>> 1);
                agreed_next      = '0;
                chop_next        = 1'b0;
                fault_next       = first_fault || (at_top && !duty_hi) || (at_bottom && duty_hi);
                done_next        = 1'b1;
                track_count_next = '0;
            end else begin
                code_next       = 8'(stepped);
                step_index_next = step_index + 4'd1;
                wait_next       = step_wait;
            end
        end else if (mode == TRACK && restart) begin
            // RESTART AFTER A GAP
            // A stopped input leaves the averager near a rail, high or low as the clock stopped,
            // so tracking waits for it and forgets the periods before the gap. The receiver drifts
            // with the line, so the code then steps once a short period while both chop states
            // read the same side, until they part or turn, and walks on past the band once they part.
            wait_next        = 7'(WAIT_RESTART);
            track_count_next = '0;
            chop_next        = 1'b0;
            agreed_next      = '0;
            quick_next       = 1'b1;
            quick_known_next = 1'b0;
            quick_walk_next  = 1'b0;
        end else if (mode == TRACK && wait_count != 7'd0) begin
            wait_next = wait_count - 7'd1;
        end else if (mode == TRACK) begin
            // TRACKING
            // When both chop states agree in two periods running, the code has left the band
            // between the two flip codes, so the target moves past it by the band's half width,
            // which puts the code back near the mean. A single period is not trusted because a
            // short input gap upsets the averager for several cycles. The code walks one step a
            // period towards the target.
            track_count_next = (track_count >= period - 8'd1) ? 8'd0 : track_count + 8'd1;
            if (track_count == 8'd0) begin
                chop_next = 1'b0;
            end else if (track_count == 8'(WAIT_CHOP)) begin
                track_high_next = duty_hi;
                chop_next       = 1'b1;
            end else if (track_count == 8'(2 * WAIT_CHOP) && quick_walk) begin
                // As in tracking, the mean of the flip codes lies past the band's edge by its half width.
                chop_next = 1'b0;
                if (target < wide) begin
                    code_next = code - 8'sd1;
                end else if (target > wide) begin
                    code_next = code + 8'sd1;
                end
                quick_walk_next = (9'(code_next) != target);
                quick_next      = quick_walk_next;
            end else if (track_count == 8'(2 * WAIT_CHOP) && quick) begin
                chop_next  = 1'b0;
                quick_step = (track_high == duty_hi) && (!quick_known || duty_hi == quick_high) &&
                             !(duty_hi ? at_bottom : at_top);
                if (quick_step) begin
                    code_next        = duty_hi ? code - 8'sd1 : code + 8'sd1;
                    quick_known_next = 1'b1;
                    quick_high_next  = duty_hi;
                    target_next      = 9'(code_next);
                end else if (quick_known && track_high != duty_hi && band != 8'd0) begin
                    target_next     = quick_high ? retarget_low : retarget_high;
                    quick_walk_next = 1'b1;
                end else begin
                    target_next = wide;
                end
                quick_next = quick_step || quick_walk_next;
            end else if (track_count == 8'(2 * WAIT_CHOP)) begin
                chop_next = 1'b0;
                agreed_next = {track_high == duty_hi, duty_hi};
                if (track_high && duty_hi && agreed == 2'b11) begin
                    target_next = retarget_low;
                    fault_next  = at_bottom;
                end else if (!track_high && !duty_hi && agreed == 2'b10) begin
                    target_next = retarget_high;
                    fault_next  = at_top;
                end else if (track_high != duty_hi) begin
                    fault_next = 1'b0;
                end
                if (target_next < wide) begin
                    code_next = code - 8'sd1;
                end else if (target_next > wide) begin
                    code_next = code + 8'sd1;
                end
            end
        end
    end

    assign ready = done && !(mode == TRACK && wait_count != 7'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= IDLE;
            code        <= '0;
            dcc_pu      <= '0;
            dcc_pd      <= '0;
            chop        <= 1'b0;
            fault       <= 1'b0;
            done        <= 1'b0;
            step_index  <= '0;
            wait_count  <= '0;
            first_code  <= '0;
            first_fault <= 1'b0;
            track_count <= '0;
            track_high  <= 1'b0;
            target      <= '0;
            band        <= '0;
            agreed      <= '0;
            quick       <= 1'b0;
            quick_known <= 1'b0;
            quick_high  <= 1'b0;
            quick_walk  <= 1'b0;
        end else begin
            mode        <= mode_next;
            code        <= code_next;
            dcc_pu      <= (code_next > 8'sd0) ? code_next[6:0] : 7'd0;
            dcc_pd      <= (code_next < 8'sd0) ? 7'(-code_next) : 7'd0;
            chop        <= chop_next;
            fault       <= fault_next;
            done        <= done_next;
            step_index  <= step_index_next;
            wait_count  <= wait_next;
            first_code  <= first_code_next;
            first_fault <= first_fault_next;
            track_count <= track_count_next;
            track_high  <= track_high_next;
            target      <= target_next;
            band        <= band_next;
            agreed      <= agreed_next;
            quick       <= quick_next;
            quick_known <= quick_known_next;
            quick_high  <= quick_high_next;
            quick_walk  <= quick_walk_next;
        end
    end

endmodule
