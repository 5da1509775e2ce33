.subckt code_register coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 fine_0 fine_1 fine_2 fine_3 fine_4 fine_5 fine_6 fine_7 held_coarse_0 held_coarse_1 held_coarse_2 held_coarse_3 held_coarse_4 held_fine_0 held_fine_1 held_fine_2 held_fine_3 held_fine_4 held_fine_5 held_fine_6 held_fine_7 clk_ctl rst_n vdd vss

* LOCAL CLOCK
* Three inverters load on the falling clk_ctl edge, half a controller cycle after the
* controller's bus starts to change, so every bit has settled and all thirteen change
* together within the flops' own spread.
xclock1 clock1 clk_ctl vdd vss sg13g2_inv_1 ; smallest load on clk_ctl, which also clocks the sampler and the controller
xclock2 clock2 clock1 vdd vss sg13g2_inv_2 ; fanout 2
xclock3 clock clock2 vdd vss sg13g2_inv_4 ; drives the 34 fF of thirteen flop clocks and their wire, fanout 4.4

* FLOPS
* The same cell for every bit. Its clock to output moves about 3 ps a fF, so the 1 to 6 fF
* driver inputs spread the bits by about 15 ps, well inside the 90 ps lag of a falling fine line.
* Reset clears every bit, which is the shortest line, so the line runs and the divider
* gives clk_ctl edges whatever state the flops power up in.
xflop_coarse_0 held_coarse_0 clock coarse_0 rst_n vdd vss sg13g2_dfrbpq_1
xflop_coarse_1 held_coarse_1 clock coarse_1 rst_n vdd vss sg13g2_dfrbpq_1
xflop_coarse_2 held_coarse_2 clock coarse_2 rst_n vdd vss sg13g2_dfrbpq_1
xflop_coarse_3 held_coarse_3 clock coarse_3 rst_n vdd vss sg13g2_dfrbpq_1
xflop_coarse_4 held_coarse_4 clock coarse_4 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_0 held_fine_0 clock fine_0 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_1 held_fine_1 clock fine_1 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_2 held_fine_2 clock fine_2 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_3 held_fine_3 clock fine_3 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_4 held_fine_4 clock fine_4 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_5 held_fine_5 clock fine_5 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_6 held_fine_6 clock fine_6 rst_n vdd vss sg13g2_dfrbpq_1
xflop_fine_7 held_fine_7 clock fine_7 rst_n vdd vss sg13g2_dfrbpq_1

* ESTIMATED WIRE LOADS
Cw_clock clock vss 15f ; clock along thirteen flops
Cw_clock_ctl clk_ctl vss 10f ; clk_ctl from the divider to the line's code drivers
Cw_held_coarse_0 held_coarse_0 vss 2f ; flop beside its driver
Cw_held_coarse_1 held_coarse_1 vss 2f ; as Cw_held_coarse_0
Cw_held_coarse_2 held_coarse_2 vss 2f ; as Cw_held_coarse_0
Cw_held_coarse_3 held_coarse_3 vss 2f ; as Cw_held_coarse_0
Cw_held_coarse_4 held_coarse_4 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_0 held_fine_0 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_1 held_fine_1 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_2 held_fine_2 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_3 held_fine_3 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_4 held_fine_4 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_5 held_fine_5 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_6 held_fine_6 vss 2f ; as Cw_held_coarse_0
Cw_held_fine_7 held_fine_7 vss 2f ; as Cw_held_coarse_0
.ends code_register
