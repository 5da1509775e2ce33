// Integrated clock gate for registers that hold while the loop tracks.
module touqgen_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    // The kit marks the cell dont_use, so it is placed here by hand and never by the mapper.
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    // The latch is open while the clock is low, so the enable cannot glitch the gated clock.
    logic enable_latched;
    always_latch begin
        if (!clk) begin
            enable_latched = enable;
        end
    end
    assign gated_clk = clk & enable_latched;
`endif

endmodule
