// Register file of the controller on a port synchronous to the controller clock.
module touqgen_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic        reg_wr,
    // The top data bits are not used by any register yet.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,

    // status and live codes
    input  logic        locked,
    input  logic        duty_fault,
    input  logic        calibrated,
    input  logic        codes_valid,
    input  logic        step_kept,
    input  logic        lost,
    input  logic [3:0]  state,
    input  logic [4:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [7:0]  coarse_step,
    input  logic [7:0]  duty_code,

    // settings and commands
    output logic [9:0]  window,
    output logic [4:0]  preset_coarse,
    output logic [7:0]  preset_fine,
    output logic [7:0]  preset_step,
    output logic [7:0]  preset_duty,
    output logic [9:0]  relock_limit,
    output logic [7:0]  duty_period,
    output logic [4:0]  walk_limit,
    output logic        cmd_preset,
    output logic        cmd_cold
);

    // ADDRESS MAP
    localparam logic [3:0] ADDR_COMMAND       = 4'h0;
    localparam logic [3:0] ADDR_STATUS        = 4'h1;
    localparam logic [3:0] ADDR_WINDOW        = 4'h2;
    localparam logic [3:0] ADDR_PRESET_COARSE = 4'h3;
    localparam logic [3:0] ADDR_PRESET_FINE   = 4'h4;
    localparam logic [3:0] ADDR_PRESET_STEP   = 4'h5;
    localparam logic [3:0] ADDR_PRESET_DUTY   = 4'h6;
    localparam logic [3:0] ADDR_LIVE_LINE     = 4'h7;
    localparam logic [3:0] ADDR_LIVE_DUTY     = 4'h8;
    localparam logic [3:0] ADDR_RELOCK_LIMIT  = 4'h9;
    localparam logic [3:0] ADDR_DUTY_PERIOD   = 4'hA;
    localparam logic [3:0] ADDR_WALK_LIMIT    = 4'hB;

    // COMMANDS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmd_preset <= 1'b0;
            cmd_cold   <= 1'b0;
        end else begin
            cmd_preset <= reg_wr && (reg_addr == ADDR_COMMAND) && reg_wdata[0];
            cmd_cold   <= reg_wr && (reg_addr == ADDR_COMMAND) && reg_wdata[1] && !reg_wdata[0];
        end
    end

    // SETTINGS
    // The settings sit behind two gates of about 31 flops each, because the clock tree of a
    // single gate over all 62 needed a root buffer beyond the fanout limit of 8.
    logic line_write, loop_write;
    logic line_clk, loop_clk;
    assign line_write = reg_wr && ((reg_addr == ADDR_WINDOW) || (reg_addr == ADDR_PRESET_COARSE) ||
                                   (reg_addr == ADDR_PRESET_FINE) || (reg_addr == ADDR_PRESET_STEP));
    assign loop_write = reg_wr && ((reg_addr == ADDR_PRESET_DUTY) || (reg_addr == ADDR_RELOCK_LIMIT) ||
                                   (reg_addr == ADDR_DUTY_PERIOD) || (reg_addr == ADDR_WALK_LIMIT));

    touqgen_clock_gate line_gate (
        .clk       (clk),
        .enable    (line_write || !rst_n),
        .gated_clk (line_clk)
    );

    touqgen_clock_gate loop_gate (
        .clk       (clk),
        .enable    (loop_write || !rst_n),
        .gated_clk (loop_clk)
    );

    always_ff @(posedge line_clk or negedge rst_n) begin
        if (!rst_n) begin
            window        <= 10'd64;
            preset_coarse <= 5'd0;
            preset_fine   <= 8'd128;
            preset_step   <= 8'd80;
        end else if (line_write) begin
            case (reg_addr)
                ADDR_WINDOW:        window        <= reg_wdata[9:0];
                ADDR_PRESET_COARSE: preset_coarse <= reg_wdata[4:0];
                ADDR_PRESET_FINE:   preset_fine   <= reg_wdata[7:0];
                ADDR_PRESET_STEP:   preset_step   <= reg_wdata[7:0];
                default: ;
            endcase
        end
    end

    always_ff @(posedge loop_clk or negedge rst_n) begin
        if (!rst_n) begin
            preset_duty  <= 8'd0;
            relock_limit <= 10'd200;
            duty_period  <= 8'd32;
            walk_limit   <= 5'd31;
        end else if (loop_write) begin
            case (reg_addr)
                ADDR_PRESET_DUTY:  preset_duty  <= reg_wdata[7:0];
                ADDR_RELOCK_LIMIT: relock_limit <= reg_wdata[9:0];
                ADDR_DUTY_PERIOD:  duty_period  <= reg_wdata[7:0];
                ADDR_WALK_LIMIT:   walk_limit   <= reg_wdata[4:0];
                default: ;
            endcase
        end
    end

    // READS
    always_comb begin
        case (reg_addr)
            ADDR_STATUS:        reg_rdata = {6'd0, step_kept, codes_valid, state, lost, calibrated, duty_fault, locked};
            ADDR_WINDOW:        reg_rdata = {6'd0, window};
            ADDR_PRESET_COARSE: reg_rdata = {11'd0, preset_coarse};
            ADDR_PRESET_FINE:   reg_rdata = {8'd0, preset_fine};
            ADDR_PRESET_STEP:   reg_rdata = {8'd0, preset_step};
            ADDR_PRESET_DUTY:   reg_rdata = {8'd0, preset_duty};
            ADDR_LIVE_LINE:     reg_rdata = {3'd0, coarse, fine};
            ADDR_LIVE_DUTY:     reg_rdata = {duty_code, coarse_step};
            ADDR_RELOCK_LIMIT:  reg_rdata = {6'd0, relock_limit};
            ADDR_DUTY_PERIOD:   reg_rdata = {8'd0, duty_period};
            ADDR_WALK_LIMIT:    reg_rdata = {11'd0, walk_limit};
            default:            reg_rdata = 16'd0;
        endcase
    end

endmodule
