* the sequencer as kit cells: the core behind a pMOS header that pd opens, the release synchroniser and the
* isolation gates on the always-on vdd
.include ../build/cosca_seq_core_cells.spice
.include ../build/cosca_seq_aon_cells.spice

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

xaon clk rst_n pd
+ core_rst core_ph_l core_ph_a core_ph_c core_ph_p core_sel2r core_sel1r core_ph_s core_cm1 core_cm2 core_cm_init
+ core_xd0 core_xd1 core_xd2 core_xd3 core_xd4 core_xd5 core_xd6 core_xd7
+ core_xd8 core_xd9 core_xd10 core_xd11 core_xd12 core_xd13 core_xd14 core_xd15
+ core_busy core_valid core_plane0 core_plane1
+ reset
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1 vdd vss cosca_seq_aon_cells
.ends
