// Range verdict of the line delay from the six tap samples and the tap 4 activity bit.
module touqgen_range_decode (
    input  logic [2:0] rise,
    input  logic [2:0] fall,
    input  logic       active,
    output logic       in_range,
    output logic       too_short,
    output logic       too_long
);

    logic rise_mid;  // r1 r2 r3 is 001 or 011
    logic fall_mid;  // f1 f2 f3 is 110 or 100

    // rise[0] is r1, the sample of tap 1
    assign rise_mid = (rise == 3'b100) || (rise == 3'b110);
    assign fall_mid = (fall == 3'b011) || (fall == 3'b001);

    always_comb begin
        in_range  = 1'b0;
        too_short = 1'b0;
        too_long  = 1'b0;

        if (!active) begin
            too_long = 1'b1;
        end else if (rise_mid && fall_mid) begin
            in_range = 1'b1;
        end else if (rise == 3'b000 && (fall == 3'b111 || fall == 3'b011 || fall == 3'b001)) begin
            too_short = 1'b1;
        end else if (rise_mid && fall == 3'b111) begin
            too_short = 1'b1;
        end else begin
            too_long = 1'b1;
        end
    end

endmodule
