* the sequencer as kit cells: the core behind a pMOS header that pd opens, the release synchroniser and the
* isolation gates on the always-on vdd
.include ../build/cosca_seq_core_cells.spice
.include ../build/cosca_seq_aon_cells.spice

* the ports of each part in the order of the flow's synthesis, which the Makefile holds its netlist to
*pins cosca_seq_core_cells clk reset start planes_0 planes_1 x_0 x_1 x_2 x_3 x_4 x_5 x_6 x_7 x_8 x_9 x_10 x_11 x_12 x_13 x_14 x_15 rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init xd_0 xd_1 xd_2 xd_3 xd_4 xd_5 xd_6 xd_7 xd_8 xd_9 xd_10 xd_11 xd_12 xd_13 xd_14 xd_15 busy valid plane_0 plane_1 vdd vss
*pins cosca_seq_aon_cells clk reset rst_n pd core_out_0 core_out_1 core_out_2 core_out_3 core_out_4 core_out_5 core_out_6 core_out_7 core_out_8 core_out_9 core_out_10 core_out_11 core_out_12 core_out_13 core_out_14 core_out_15 core_out_16 core_out_17 core_out_18 core_out_19 core_out_20 core_out_21 core_out_22 core_out_23 core_out_24 core_out_25 core_out_26 core_out_27 core_out_28 core_out_29 core_out_30 out_0 out_1 out_2 out_3 out_4 out_5 out_6 out_7 out_8 out_9 out_10 out_11 out_12 out_13 out_14 out_15 out_16 out_17 out_18 out_19 out_20 out_21 out_22 out_23 out_24 out_25 out_26 out_27 out_28 out_29 out_30 vdd vss

.subckt sequencer_cells vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1

* header: L = 0.2 um leaks a quarter of minimum length at ff and 85 C for 1.4 times the on-resistance
xheader_drive pd_gate pd vdd vss sg13g2_buf_4
xheader vdd_core pd_gate vdd vdd sg13_lv_pmos w=140u l=0.2u ng=28 m=1 as=24.1p ad=23.8p ps=176.4u pd=173.4u
xdecap vdd_core vss cap_cmim w=60u l=60u

xcore clk reset start planes0 planes1 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ core_rst core_ph_l core_ph_a core_ph_c core_ph_p core_sel2r core_sel1r core_ph_s core_cm1 core_cm2 core_cm_init
+ core_xd0 core_xd1 core_xd2 core_xd3 core_xd4 core_xd5 core_xd6 core_xd7
+ core_xd8 core_xd9 core_xd10 core_xd11 core_xd12 core_xd13 core_xd14 core_xd15
+ core_busy core_valid core_plane0 core_plane1 vdd_core vss cosca_seq_core_cells

xaon clk reset rst_n pd
+ core_rst core_ph_l core_ph_a core_ph_c core_ph_p core_sel2r core_sel1r core_ph_s core_cm1 core_cm2 core_cm_init
+ core_xd0 core_xd1 core_xd2 core_xd3 core_xd4 core_xd5 core_xd6 core_xd7
+ core_xd8 core_xd9 core_xd10 core_xd11 core_xd12 core_xd13 core_xd14 core_xd15
+ core_busy core_valid core_plane0 core_plane1
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1 vdd vss cosca_seq_aon_cells
.ends
