// One search trial: waits out the loop delay, then votes over eight decisions, or two in a brief trial.
module touqgen_trial #(
    parameter int WAIT    = 3,
    parameter int SAMPLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic brief,         // two decisions, for codes far from lock
    input  logic abort,
    input  logic up,
    input  logic in_range,
    input  logic too_short,
    input  logic too_long,
    output logic done,
    output logic more,          // the line needs more delay
    output logic all_in_range   // every sample read in range
);

    localparam int LAST       = WAIT + SAMPLES - 1;
    localparam int BRIEF_LAST = WAIT + 1;
    localparam int CW = $clog2(LAST + 1);
    localparam int VW = $clog2(SAMPLES + 1);

    logic          busy;
    logic          short_trial;
    logic [CW-1:0] count;
    logic [VW-1:0] ups;
    logic          seen_short;
    logic          seen_long;
    logic          seen_other;

    logic          sampling;
    logic [VW-1:0] ups_total;
    logic          any_short;
    logic          any_long;

    assign sampling  = busy && (count >= CW'(WAIT));
    assign done      = busy && (count == (short_trial ? CW'(BRIEF_LAST) : CW'(LAST)));
    assign ups_total = ups + VW'(up);
    assign any_short = seen_short || too_short;
    assign any_long  = seen_long || too_long;

    // VERDICT
    // A long reading wins over a short one, because a stopped line can show either.
    always_comb begin
        if (any_long) begin
            more = 1'b0;
        end else if (any_short) begin
            more = 1'b1;
        end else begin
            more = (ups_total > (short_trial ? VW'(1) : VW'(SAMPLES / 2)));
        end
    end

    assign all_in_range = !(seen_other || !in_range);

    // COUNTERS
    // The counters are clocked only while a trial runs or starts.
    logic trial_clk;
    touqgen_clock_gate trial_gate (
        .clk       (clk),
        .enable    (start || busy || !rst_n),
        .gated_clk (trial_clk)
    );

    always_ff @(posedge trial_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            short_trial <= 1'b0;
            count       <= '0;
            ups         <= '0;
            seen_short  <= 1'b0;
            seen_long   <= 1'b0;
            seen_other  <= 1'b0;
        end else if (start) begin
            busy        <= 1'b1;
            short_trial <= brief;
            count       <= '0;
            ups         <= '0;
            seen_short  <= 1'b0;
            seen_long   <= 1'b0;
            seen_other  <= 1'b0;
        end else if (abort || done) begin
            busy <= 1'b0;
        end else if (busy) begin
            count <= count + 1'b1;
            if (sampling) begin
                ups         <= ups_total;
                seen_short  <= any_short;
                seen_long   <= any_long;
                seen_other  <= seen_other || !in_range;
            end
        end
    end

endmodule
