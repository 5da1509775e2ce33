`timescale 1ns / 1ps

// Register reset with rst_n low from power-up, read back through the register port.
module power_up_tb;

    logic        clk_ctl = 1'b0;
    logic        rst_n = 1'b0;   // low from time zero, so it has no falling edge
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
        repeat (4) begin
            #4 clk_ctl = 1'b1;
            #4 clk_ctl = 1'b0;
        end
        rst_n = 1'b1;
        repeat (3) begin
            #4 clk_ctl = 1'b1;
            #4 clk_ctl = 1'b0;
        end
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 $display("register %0d = %0d", address, reg_rdata);
        end
        $finish;
    end

endmodule
