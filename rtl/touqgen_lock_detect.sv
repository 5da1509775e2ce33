// Lock detector on the share of up decisions over a window of programmable length, dropped at once by a long run.
module touqgen_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       up,
    input  logic       run_lost,    // a run of same-sign decisions that lock cannot make
    input  logic       ready,       // the duty is at its balance
    input  logic [9:0] window,
    output logic       locked,
    output logic       dropped      // lock lost at a window's end or on a long run
);

    logic [9:0]  length;
    logic [9:0]  count;
    logic [9:0]  ones;
    logic [9:0]  ones_total;
    logic        window_end;
    logic [14:0] ones_scaled;   // ones times 20
    logic [14:0] length_scaled;
    logic        held;          // the window's verdict

    // The flag also waits for the duty, without holding up the window.
    assign locked = held && ready;

    // Windows shorter than eight decisions are widened to eight.
    assign length        = (window < 10'd8) ? 10'd8 : window;
    assign window_end    = enable && (count == length - 10'd1);
    assign ones_total    = ones + {9'b0, up};
    assign ones_scaled   = {ones_total, 4'b0} + {2'b0, ones_total, 2'b0};
    assign length_scaled = {5'b0, length};

    // THRESHOLDS
    // The shares are compared as 20 times the count of ones against 3, 17, 1 and 19 window lengths.
    logic inside_acquire;
    logic outside_hold;
    assign inside_acquire = (ones_scaled >= 15'd3 * length_scaled) &&
                            (ones_scaled <= 15'd17 * length_scaled);
    assign outside_hold   = (ones_scaled < length_scaled) ||
                            (ones_scaled > 15'd19 * length_scaled);
    assign dropped        = held && (run_lost || (window_end && outside_hold));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            ones   <= '0;
            held   <= 1'b0;
        end else if (!enable) begin
            count  <= '0;
            ones   <= '0;
            held   <= 1'b0;
        end else if (held && run_lost) begin
            // The window starts again, so that the decisions before the run cannot relock it.
            count  <= '0;
            ones   <= '0;
            held   <= 1'b0;
        end else if (window_end) begin
            count <= '0;
            ones  <= '0;
            if (!held && inside_acquire) begin
                held <= 1'b1;
            end else if (held && outside_hold) begin
                held <= 1'b0;
            end
        end else begin
            count <= count + 10'd1;
            ones  <= ones_total;
        end
    end

endmodule
