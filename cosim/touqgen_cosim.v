// Co-simulation wrapper: the controller and a bench host that loads preset codes after reset.

// ngspice's Verilator shim reorders ports by width and handles at most 32 bits a port,
// so everything goes through one 32-bit input vector and one 32-bit output vector.
// A d_cosim node list names the bits most significant first, so an instance lists
// in_vec[31] first and in_vec[0] last.
//
//   in_vec   0 clk_ctl  1 rst_n  2 up  5:3 rise  8:6 fall  9 active  10 duty_hi  11 lost
//            12 cold  17:13 preset coarse  25:18 preset fine  31:26 preset duty (signed)
//   out_vec  4:0 coarse  12:5 fine  19:13 dcc_pu  26:20 dcc_pd  27 lost_clear  28 chop
//            29 locked  30 held  31 preset_done
//
// The host writes a lock window of LOCK_WINDOW decisions, not the reset value of 64, to
// shorten the transistor runs. The lock criterion itself is the controller's own.
// The track command is issued twice, four cycles apart. The second one starts the phase
// step with the decision pipeline full of decisions taken at the preset side, not of
// stale ones from the cold search that runs until the first command. The host writes
// N, the duty preset and the window in the wait between the two commands, so the first
// command follows the codes directly. It loads N and the duty preset at their reset
// values (80 and 0), and the second one loads the written ones.
// held rises once locked has stayed high for HOLD_CYCLES controller cycles after the
// second command, and the bench stops its transient there.
// A change of the preset fine code after preset_done writes the new fine code and issues
// both track commands again, so a run in lock can be given a phase step.

module touqgen_cosim #(
  parameter [7:0] PRESET_N    = 8'd80,  // coarse step in fine steps, written with the presets
  parameter [9:0] LOCK_WINDOW = 10'd48, // decisions
  parameter [7:0] HOLD_CYCLES = 8'd16
) (
  input  wire [31:0] in_vec,
  output wire [31:0] out_vec
);

  // INPUTS
  wire        clk_ctl       = in_vec[0];
  wire        rst_n         = in_vec[1];
  wire        up            = in_vec[2];
  wire [2:0]  rise          = in_vec[5:3];
  wire [2:0]  fall          = in_vec[8:6];
  wire        active        = in_vec[9];
  wire        duty_hi       = in_vec[10];
  wire        lost          = in_vec[11];
  wire        cold          = in_vec[12];
  wire [4:0]  preset_coarse = in_vec[17:13];
  wire [7:0]  preset_fine   = in_vec[25:18];
  wire [5:0]  preset_duty   = in_vec[31:26];

  // REGISTER MAP
  localparam [3:0]  ADDR_COMMAND = 4'h0;
  localparam [3:0]  ADDR_WINDOW  = 4'h2;
  localparam [3:0]  ADDR_COARSE  = 4'h3;
  localparam [3:0]  ADDR_FINE    = 4'h4;
  localparam [3:0]  ADDR_N       = 4'h5;
  localparam [3:0]  ADDR_DUTY    = 4'h6;
  localparam [15:0] TRACK_FROM_PRESET = 16'h0001;

  // BENCH HOST
  // The controller holds its registers in reset for two cycles after rst_n rises,
  // so the host's first write goes out on the third edge.
  reg  [3:0]  step;
  reg  [3:0]  reg_addr;
  reg         reg_wr;
  reg  [15:0] reg_wdata;
  reg  [7:0]  loaded_fine;
  wire        preset_done = (step == 4'd10);

  always @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      step <= 4'd0;
      reg_addr <= 4'd0;
      reg_wr <= 1'b0;
      reg_wdata <= 16'd0;
      loaded_fine <= 8'd0;
    end else if (cold) begin
      reg_wr <= 1'b0;
    end else if (preset_done && (preset_fine != loaded_fine)) begin
      step <= 4'd4;
      reg_wr <= 1'b1;
      reg_addr <= ADDR_FINE;
      reg_wdata <= {8'd0, preset_fine};
      loaded_fine <= preset_fine;
    end else if (preset_done) begin
      reg_wr <= 1'b0;
    end else begin
      step <= step + 4'd1;
      reg_wr <= (step >= 4'd2) && (step <= 4'd8);
      case (step)
        4'd2: begin reg_addr <= ADDR_COARSE;  reg_wdata <= {11'd0, preset_coarse}; end
        4'd3: begin reg_addr <= ADDR_FINE;    reg_wdata <= {8'd0, preset_fine}; loaded_fine <= preset_fine; end
        4'd4: begin reg_addr <= ADDR_COMMAND; reg_wdata <= TRACK_FROM_PRESET; end
        4'd5: begin reg_addr <= ADDR_N;       reg_wdata <= {8'd0, PRESET_N}; end
        4'd6: begin reg_addr <= ADDR_DUTY;    reg_wdata <= {{10{preset_duty[5]}}, preset_duty}; end
        4'd7: begin reg_addr <= ADDR_WINDOW;  reg_wdata <= {6'd0, LOCK_WINDOW}; end
        4'd8: begin reg_addr <= ADDR_COMMAND; reg_wdata <= TRACK_FROM_PRESET; end
        default: begin reg_addr <= 4'd0; reg_wdata <= 16'd0; end
      endcase
    end
  end

  // CONTROLLER
  wire [4:0]  coarse;
  wire [7:0]  fine;
  wire [6:0]  dcc_pu;
  wire [6:0]  dcc_pd;
  wire        lost_clear;
  wire        chop;
  wire [15:0] reg_rdata;
  wire        locked;
  wire        duty_fault;

  touqgen_ctrl controller (
    .clk_ctl(clk_ctl), .rst_n(rst_n), .up(up), .rise(rise), .fall(fall), .active(active),
    .duty_hi(duty_hi), .lost(lost), .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata),
    .coarse(coarse), .fine(fine), .dcc_pu(dcc_pu), .dcc_pd(dcc_pd), .lost_clear(lost_clear),
    .chop(chop), .reg_rdata(reg_rdata), .locked(locked), .duty_fault(duty_fault)
  );

  // HOLD COUNT
  reg  [7:0]  locked_cycles;
  wire        held = (locked_cycles == HOLD_CYCLES);

  always @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      locked_cycles <= 8'd0;
    end else if (!preset_done || !locked) begin
      locked_cycles <= 8'd0;
    end else if (!held) begin
      locked_cycles <= locked_cycles + 8'd1;
    end
  end

  // OUTPUTS
  assign out_vec = {preset_done, held, locked, chop, lost_clear, dcc_pd, dcc_pu, fine, coarse};

  wire unused = ^{reg_rdata, duty_fault};  // read-back and duty fault stay inside

endmodule
