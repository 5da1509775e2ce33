`include "disciplines.vams"

module touqgen_ramp_stage(in, out, coarse_0, coarse_1, coarse_2, coarse_3, coarse_4,
                          fine_0, fine_1, fine_2, fine_3, fine_4, fine_5, fine_6, fine_7, vdd, vss);
  inout in, out, coarse_0, coarse_1, coarse_2, coarse_3, coarse_4;
  inout fine_0, fine_1, fine_2, fine_3, fine_4, fine_5, fine_6, fine_7, vdd, vss;
  electrical in, out, coarse_0, coarse_1, coarse_2, coarse_3, coarse_4;
  electrical fine_0, fine_1, fine_2, fine_3, fine_4, fine_5, fine_6, fine_7, vdd, vss;
  electrical first, second;

  // DELAY AGAINST CODES
  parameter real delay0 = 250e-12;        // stage delay at codes 0, 0
  parameter real coarse_step = 12e-12;
  parameter real fine_step = 0.25e-12;    // one fine step on one stage
  parameter real coarse_square = 0.0;
  parameter real coarse_fine = 0.0;

  // SHAPE
  parameter real input_width = 0.02;      // input threshold band
  parameter real bit_width = 0.05;        // code bit threshold band
  parameter real soft = 0.03;             // ramp rounding near the rails
  parameter real cnode = 1e-12;
  parameter real gleak = 1e-6;            // keeps the operating point regular
  parameter real early = 0.931;           // measured delay over set delay with these bands

  real swing, mid, coarse, fine, delay, slope, target;

  analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1.0 + tanh((v - threshold) / width));
  endfunction

  analog begin
    swing = V(vdd, vss);
    mid = 0.5 * swing;

    coarse = level(V(coarse_0, vss), mid, bit_width) + 2 * level(V(coarse_1, vss), mid, bit_width)
           + 4 * level(V(coarse_2, vss), mid, bit_width) + 8 * level(V(coarse_3, vss), mid, bit_width)
           + 16 * level(V(coarse_4, vss), mid, bit_width);
    fine = level(V(fine_0, vss), mid, bit_width) + 2 * level(V(fine_1, vss), mid, bit_width)
         + 4 * level(V(fine_2, vss), mid, bit_width) + 8 * level(V(fine_3, vss), mid, bit_width)
         + 16 * level(V(fine_4, vss), mid, bit_width) + 32 * level(V(fine_5, vss), mid, bit_width)
         + 64 * level(V(fine_6, vss), mid, bit_width) + 128 * level(V(fine_7, vss), mid, bit_width);
    delay = delay0 + coarse_step * coarse + fine_step * fine
          + coarse_square * coarse * coarse + coarse_fine * coarse * fine;

    // Two ramps in series, each crossing mid-swing half a stage delay after its input does.
    // The threshold bands start every ramp slightly before its input reaches mid-swing, so
    // the slope is scaled down by the measured ratio to keep the delay as set.
    slope = early * swing / delay;

    target = swing * level(V(in, vss), mid, input_width);
    I(first, vss) <+ cnode * ddt(V(first, vss)) - cnode * slope * tanh((target - V(first, vss)) / soft)
                          + gleak * (V(first, vss) - target);

    target = swing * level(V(first, vss), mid, input_width);
    I(second, vss) <+ cnode * ddt(V(second, vss)) - cnode * slope * tanh((target - V(second, vss)) / soft)
                          + gleak * (V(second, vss) - target);

    V(out, vss) <+ V(second, vss);
  end
endmodule
