* the sequencer's Yosys netlist of kit cells, for the pd and power testbenches: it sits on vdd beside the
* cosimulated sequencer, driven by the same clk, rst_n, pd, start, planes and x, with each output on 20 fF
* as an analog control would load it
.include ../build/cosca_seq_cells.spice
xsequencer_cells clk rst_n pd start planes0 planes1 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ cells_rst cells_ph_l cells_ph_a cells_ph_c cells_ph_p cells_sel2r cells_sel1r cells_ph_s cells_cm1 cells_cm2 cells_cm_init
+ cells_xd_0 cells_xd_1 cells_xd_2 cells_xd_3 cells_xd_4 cells_xd_5 cells_xd_6 cells_xd_7 cells_xd_8 cells_xd_9 cells_xd_10 cells_xd_11 cells_xd_12 cells_xd_13 cells_xd_14 cells_xd_15
+ cells_busy cells_valid cells_plane_0 cells_plane_1 vdd vss cosca_seq_cells
cload_rst cells_rst vss 20f
cload_ph_l cells_ph_l vss 20f
cload_ph_a cells_ph_a vss 20f
cload_ph_c cells_ph_c vss 20f
cload_ph_p cells_ph_p vss 20f
cload_sel2r cells_sel2r vss 20f
cload_sel1r cells_sel1r vss 20f
cload_ph_s cells_ph_s vss 20f
cload_cm1 cells_cm1 vss 20f
cload_cm2 cells_cm2 vss 20f
cload_cm_init cells_cm_init vss 20f
cload_xd_0 cells_xd_0 vss 20f
cload_xd_1 cells_xd_1 vss 20f
cload_xd_2 cells_xd_2 vss 20f
cload_xd_3 cells_xd_3 vss 20f
cload_xd_4 cells_xd_4 vss 20f
cload_xd_5 cells_xd_5 vss 20f
cload_xd_6 cells_xd_6 vss 20f
cload_xd_7 cells_xd_7 vss 20f
cload_xd_8 cells_xd_8 vss 20f
cload_xd_9 cells_xd_9 vss 20f
cload_xd_10 cells_xd_10 vss 20f
cload_xd_11 cells_xd_11 vss 20f
cload_xd_12 cells_xd_12 vss 20f
cload_xd_13 cells_xd_13 vss 20f
cload_xd_14 cells_xd_14 vss 20f
cload_xd_15 cells_xd_15 vss 20f
cload_busy cells_busy vss 20f
cload_valid cells_valid vss 20f
cload_plane_0 cells_plane_0 vss 20f
cload_plane_1 cells_plane_1 vss 20f
