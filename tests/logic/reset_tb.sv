`timescale 1ns / 1ps

// Reset test of touqgen_ctrl: counts the outputs that are unknown after reset.
module reset_tb;

    logic        clk_ctl = 1'b0;
`ifdef POWER_UP
    logic        rst_n = 1'b0;   // low from time zero, so it has no falling edge
`else
    logic        rst_n = 1'b1;
`endif
    logic        up = 1'b0;
    logic [2:0]  rise = 3'b000;
    logic [2:0]  fall = 3'b000;
    logic        active = 1'b0;
    logic        duty_hi = 1'b0;
    logic        lost = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic        reg_wr = 1'b0;
    logic [15:0] reg_wdata = 16'h0000;

    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [6:0]  dcc_pu, dcc_pd;
    logic        lost_clear, chop, locked, duty_fault;
    logic [15:0] reg_rdata;

    touqgen_ctrl dut (.*);

    initial begin
        #30;
        forever #4 clk_ctl = ~clk_ctl;
    end

`ifdef POWER_UP
    // REGISTER DUMP
    // Built in Verilator, which starts every variable at zero and resets only at an edge of rst_n,
    // as the co-simulation does. Every address is read back after the release.
    initial begin
        repeat (4) @(negedge clk_ctl);
        rst_n = 1'b1;
        repeat (3) @(negedge clk_ctl);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 $display("register %0d = %0d", address, reg_rdata);
        end
        $finish;
    end
`else
    // OUTPUT CHECK
    localparam int OUTPUTS = 9;
    logic [OUTPUTS-1:0] unknown = '0;
    integer             samples = 0;

    task automatic sample_outputs();
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(coarse), $isunknown(fine), $isunknown(dcc_pu), $isunknown(dcc_pd),
               $isunknown(lost_clear), $isunknown(chop), $isunknown(reg_rdata),
               $isunknown(locked), $isunknown(duty_fault)};
        unknown = unknown | now;
        samples = samples + 1;
    endtask

    function automatic integer count_unknown();
        integer total = 0;
        for (int i = 0; i < OUTPUTS; i++) begin
            total = total + unknown[i];
        end
        return total;
    endfunction

    // CHECKER SANITY
    // The count is only printed once the check has been seen to catch x and z.
    logic [3:0] probe_x = 4'b01x0;
    logic [3:0] probe_z = 4'bz000;
    logic [3:0] probe_known = 4'b0110;

    initial begin
        if (!$isunknown(probe_x) || !$isunknown(probe_z) || $isunknown(probe_known)) begin
            $display("reset test cannot run: the unknown check does not work");
            $fatal(1);
        end

        // Reset asserted with the clock stopped, then running, then released.
        #1 rst_n = 1'b0;
        #2 sample_outputs();
        repeat (4) @(negedge clk_ctl) sample_outputs();
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 40; cycle++) begin
            @(negedge clk_ctl);
            reg_addr = 4'(cycle);
            #1 sample_outputs();
        end

        if (samples < 40) begin
            $display("reset test cannot run: only %0d samples", samples);
            $fatal(1);
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count_unknown());
        $finish;
    end
`endif

endmodule
