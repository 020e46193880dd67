* the sequencer as the kit-cell netlist with its power-down header, in place of the cosimulated one
.include ../spice/sequencer.spice

.subckt sequencer vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1
* the sequencer's own supply current, read by the power testbench; vsupply still feeds it
vsequencer vdd sequencer_vdd 0
xcells sequencer_vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1 sequencer_cells
.ends
