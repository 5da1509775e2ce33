`include "disciplines.vams"

module touqgen_ramp_receiver(clk_in, out, dcc_pu_0, dcc_pu_1, dcc_pu_2, dcc_pu_3, dcc_pu_4, dcc_pu_5,
                             dcc_pu_6, dcc_pd_0, dcc_pd_1, dcc_pd_2, dcc_pd_3, dcc_pd_4, dcc_pd_5,
                             dcc_pd_6, vdd, vss);
  inout clk_in, out, dcc_pu_0, dcc_pu_1, dcc_pu_2, dcc_pu_3, dcc_pu_4, dcc_pu_5, dcc_pu_6;
  inout dcc_pd_0, dcc_pd_1, dcc_pd_2, dcc_pd_3, dcc_pd_4, dcc_pd_5, dcc_pd_6, vdd, vss;
  electrical clk_in, out, dcc_pu_0, dcc_pu_1, dcc_pu_2, dcc_pu_3, dcc_pu_4, dcc_pu_5, dcc_pu_6;
  electrical dcc_pd_0, dcc_pd_1, dcc_pd_2, dcc_pd_3, dcc_pd_4, dcc_pd_5, dcc_pd_6, vdd, vss;
  electrical first, second;

  parameter real delay0 = 350e-12;        // rising edge delay
  parameter real dcc_step = 1.2e-12;      // falling edge shift per code, later with pull-up
  parameter real input_width = 0.02;
  parameter real bit_width = 0.05;
  parameter real soft = 0.03;
  parameter real cnode = 1e-12;
  parameter real gleak = 1e-6;            // keeps the operating point regular
  parameter real early = 0.931;           // as in touqgen_ramp_stage

  real swing, mid, pull_up, pull_down, fall_delay, rise_slope, fall_slope, slope, target, up;

  analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1.0 + tanh((v - threshold) / width));
  endfunction

  analog begin
    swing = V(vdd, vss);
    mid = 0.5 * swing;

    pull_up = level(V(dcc_pu_0, vss), mid, bit_width) + 2 * level(V(dcc_pu_1, vss), mid, bit_width)
            + 4 * level(V(dcc_pu_2, vss), mid, bit_width) + 8 * level(V(dcc_pu_3, vss), mid, bit_width)
            + 16 * level(V(dcc_pu_4, vss), mid, bit_width) + 32 * level(V(dcc_pu_5, vss), mid, bit_width)
            + 64 * level(V(dcc_pu_6, vss), mid, bit_width);
    pull_down = level(V(dcc_pd_0, vss), mid, bit_width) + 2 * level(V(dcc_pd_1, vss), mid, bit_width)
              + 4 * level(V(dcc_pd_2, vss), mid, bit_width) + 8 * level(V(dcc_pd_3, vss), mid, bit_width)
              + 16 * level(V(dcc_pd_4, vss), mid, bit_width) + 32 * level(V(dcc_pd_5, vss), mid, bit_width)
              + 64 * level(V(dcc_pd_6, vss), mid, bit_width);
    fall_delay = delay0 + dcc_step * (pull_up - pull_down);

    // First ramp carries the duty shift, second is symmetric.
    rise_slope = early * swing / delay0;
    fall_slope = early * swing / (2 * fall_delay - delay0);
    target = swing * level(V(clk_in, vss), mid, input_width);
    up = level(target, V(first, vss), soft);
    slope = up * rise_slope + (1 - up) * fall_slope;
    I(first, vss) <+ cnode * ddt(V(first, vss)) - cnode * slope * tanh((target - V(first, vss)) / soft)
                          + gleak * (V(first, vss) - target);

    target = swing * level(V(first, vss), mid, input_width);
    I(second, vss) <+ cnode * ddt(V(second, vss)) - cnode * rise_slope * tanh((target - V(second, vss)) / soft)
                          + gleak * (V(second, vss) - target);

    V(out, vss) <+ V(second, vss);
  end
endmodule
