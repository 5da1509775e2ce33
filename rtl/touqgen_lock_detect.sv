// Lock detector on the share of up decisions over a window of programmable length.
module touqgen_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       up,
    input  logic [9:0] window,
    output logic       locked,
    output logic       dropped      // lock lost at this window's end
);

    logic [9:0]  length;
    logic [9:0]  count;
    logic [9:0]  ones;
    logic [9:0]  ones_total;
    logic        window_end;
    logic [14:0] ones_scaled;   // ones times 20
    logic [14:0] length_scaled;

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
    assign dropped        = window_end && locked && outside_hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            ones   <= '0;
            locked <= 1'b0;
        end else if (!enable) begin
            count  <= '0;
            ones   <= '0;
            locked <= 1'b0;
        end else if (window_end) begin
            count <= '0;
            ones  <= '0;
            if (!locked && inside_acquire) begin
                locked <= 1'b1;
            end else if (locked && outside_hold) begin
                locked <= 1'b0;
            end
        end else begin
            count <= count + 10'd1;
            ones  <= ones_total;
        end
    end

endmodule
