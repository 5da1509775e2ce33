`timescale 1ps / 1fs

// Gate-level controller held in lock around the behavioural analog model, with the RTL alongside as its reference.
module controller_activity_tb;

    // SETTINGS
    // Each may be changed with a plusarg of the same name.
    real    fin_mhz       = 600.0;
    integer lock_limit    = 3000;    // controller cycles allowed for the first lock
    integer settle_cycles = 256;     // locked cycles before the dump starts
    integer dump_cycles   = 4096;    // locked cycles in the dump
    string  dump_file     = "activity.vcd";

    // DESIGN, REFERENCE AND MODEL
    logic        rst_n = 1'b1;
    logic        clk_ctl;
    logic        up, active, duty_hi, lost;
    logic [2:0]  rise, fall;
    logic [3:0]  reg_addr = 4'h1;    // status, so the register port shows the state too
    logic        reg_wr = 1'b0;
    logic [15:0] reg_wdata = 16'h0;

    logic [4:0]  coarse, coarse_reference;
    logic [7:0]  fine, fine_reference;
    logic [6:0]  dcc_pu, dcc_pu_reference;
    logic [6:0]  dcc_pd, dcc_pd_reference;
    logic        lost_clear, lost_clear_reference;
    logic        chop, chop_reference;
    logic [15:0] reg_rdata, reg_rdata_reference;
    logic        locked, locked_reference;
    logic        duty_fault, duty_fault_reference;

    touqgen_ctrl_gates gates (.*);

    touqgen_ctrl reference (
        .*,
        .coarse     (coarse_reference),
        .fine       (fine_reference),
        .dcc_pu     (dcc_pu_reference),
        .dcc_pd     (dcc_pd_reference),
        .lost_clear (lost_clear_reference),
        .chop       (chop_reference),
        .reg_rdata  (reg_rdata_reference),
        .locked     (locked_reference),
        .duty_fault (duty_fault_reference)
    );

    touqgen_analog_model model (.*);

    // COMPARISON
    // Outputs are compared half a cycle after each edge, when both have settled.
    logic [49:0] outputs, outputs_reference;
    assign outputs = {coarse, fine, dcc_pu, dcc_pd, lost_clear, chop, reg_rdata, locked, duty_fault};
    assign outputs_reference = {coarse_reference, fine_reference, dcc_pu_reference, dcc_pd_reference,
                                lost_clear_reference, chop_reference, reg_rdata_reference,
                                locked_reference, duty_fault_reference};

    integer mismatches = 0;
    integer unknowns = 0;
    integer cycles = 0;
    always @(negedge clk_ctl) begin
        if (rst_n) begin
            cycles = cycles + 1;
            if ($isunknown(outputs)) begin
                unknowns = unknowns + 1;
            end else if (outputs !== outputs_reference) begin
                if (mismatches < 10) begin
                    $display("mismatch at cycle %0d: gates %h, RTL %h", cycles, outputs, outputs_reference);
                end
                mismatches = mismatches + 1;
            end
        end
    end

    // RUN
    integer lock_cycle = -1;
    integer held_cycles = 0;
    integer fine_low = 255;
    integer fine_high = 0;
    initial begin
        void'($value$plusargs("fin_mhz=%f", fin_mhz));
        void'($value$plusargs("lock_limit=%d", lock_limit));
        void'($value$plusargs("settle_cycles=%d", settle_cycles));
        void'($value$plusargs("dump_cycles=%d", dump_cycles));
        void'($value$plusargs("dump_file=%s", dump_file));
        model.period = 1.0e6 / fin_mhz;

        #1000;
        rst_n = 1'b0;
        #50000;
        rst_n = 1'b1;

        while (lock_cycle < 0 && cycles < lock_limit) begin
            @(negedge clk_ctl);
            if (locked === 1'b1) lock_cycle = cycles;
        end
        if (lock_cycle < 0) begin
            $display("no lock within %0d cycles", lock_limit);
        end else begin
            repeat (settle_cycles) begin
                @(negedge clk_ctl);
                if (locked === 1'b1) held_cycles = held_cycles + 1;
            end

            // The dump covers whole controller cycles from one rising edge to the next.
            @(posedge clk_ctl);
            $dumpfile(dump_file);
            $dumpvars(2, gates);
            repeat (dump_cycles) begin
                @(negedge clk_ctl);
                if (locked === 1'b1) held_cycles = held_cycles + 1;
                if (fine < fine_low) fine_low = fine;
                if (fine > fine_high) fine_high = fine;
                @(posedge clk_ctl);
            end
            $dumpflush;
        end

        $display("lock_cycle = %0d", lock_cycle);
        $display("dump_cycles = %0d", dump_cycles);
        $display("held_cycles = %0d", held_cycles);
        $display("fine_span = %0d", fine_high - fine_low);
        $display("mismatches = %0d", mismatches);
        $display("unknown_cycles = %0d", unknowns);
        $finish;
    end

endmodule
