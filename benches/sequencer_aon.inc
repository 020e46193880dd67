* the sequencer with its always-on part as the flow's kit cells and its core cosimulated: with pd high the
* column's controls come from the isolation gates' cells, so ngspice finds the operating point that a long
* power-down leaves, which it does not with every control from the cosimulation's bridges
.include ../build/cosca_seq_aon_cells.spice

.subckt sequencer vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1

* inputs sliced at half supply, 20 ps each way
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
* the core's outputs into the isolation gates, with 50 ps edges
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosca_seq_core.vvp"]

* d_cosim fills each vector from its most significant bit; reset comes from the always-on part
ain [x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 planes1 planes0 start reset clk]
+ [d_x15 d_x14 d_x13 d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0 d_planes1 d_planes0 d_start d_reset d_clk] seq_in
acore [d_x15 d_x14 d_x13 d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0 d_planes1 d_planes0 d_start d_reset d_clk]
+ [q_plane1 q_plane0 q_valid q_busy q_xd15 q_xd14 q_xd13 q_xd12 q_xd11 q_xd10 q_xd9 q_xd8 q_xd7 q_xd6 q_xd5 q_xd4 q_xd3 q_xd2 q_xd1 q_xd0 q_cm_init q_cm2 q_cm1 q_ph_s q_sel1r q_sel2r q_ph_p q_ph_c q_ph_a q_ph_l q_rst] seq_core
aout [q_plane1 q_plane0 q_valid q_busy q_xd15 q_xd14 q_xd13 q_xd12 q_xd11 q_xd10 q_xd9 q_xd8 q_xd7 q_xd6 q_xd5 q_xd4 q_xd3 q_xd2 q_xd1 q_xd0 q_cm_init q_cm2 q_cm1 q_ph_s q_sel1r q_sel2r q_ph_p q_ph_c q_ph_a q_ph_l q_rst]
+ [core_plane1 core_plane0 core_valid core_busy core_xd15 core_xd14 core_xd13 core_xd12 core_xd11 core_xd10 core_xd9 core_xd8 core_xd7 core_xd6 core_xd5 core_xd4 core_xd3 core_xd2 core_xd1 core_xd0 core_cm_init core_cm2 core_cm1 core_ph_s core_sel1r core_sel2r core_ph_p core_ph_c core_ph_a core_ph_l core_rst] seq_out

xaon clk reset rst_n pd
+ core_rst core_ph_l core_ph_a core_ph_c core_ph_p core_sel2r core_sel1r core_ph_s core_cm1 core_cm2 core_cm_init core_xd0 core_xd1 core_xd2 core_xd3 core_xd4 core_xd5 core_xd6 core_xd7 core_xd8 core_xd9 core_xd10 core_xd11 core_xd12 core_xd13 core_xd14 core_xd15 core_busy core_valid core_plane0 core_plane1
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15 busy valid plane0 plane1 vdd vss cosca_seq_aon_cells
.ends
