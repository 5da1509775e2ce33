// Integrated clock gate for registers that hold while the loop tracks.
module touqgen_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // Every instance also opens its gate while reset is asserted. A reset held low from power-up
    // has no falling edge, and a simulator that acts only on the edge (Verilator in the
    // co-simulation) then resets only the registers that see a clock edge during reset.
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
