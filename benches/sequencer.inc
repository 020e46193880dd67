.subckt sequencer vdd vss clk rst_n pd start planes1 planes0 x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ rst ph_l ph_a ph_c ph_p sel2r sel1r ph_s cm1 cm2 cm_init
+ xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11 xd12 xd13 xd14 xd15
+ busy valid plane0 plane1

* inputs sliced at half supply, 20 ps each way
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
* outputs with 50 ps edges behind 1 kOhm, like a small kit cell
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosca_seq.vvp"]

* d_cosim fills each vector from its most significant bit
ain [x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 planes1 planes0 start pd rst_n clk]
+ [d_x15 d_x14 d_x13 d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0 d_planes1 d_planes0 d_start d_pd d_rst_n d_clk] seq_in
alogic [d_x15 d_x14 d_x13 d_x12 d_x11 d_x10 d_x9 d_x8 d_x7 d_x6 d_x5 d_x4 d_x3 d_x2 d_x1 d_x0 d_planes1 d_planes0 d_start d_pd d_rst_n d_clk]
+ [q_plane1 q_plane0 q_valid q_busy q_xd15 q_xd14 q_xd13 q_xd12 q_xd11 q_xd10 q_xd9 q_xd8 q_xd7 q_xd6 q_xd5 q_xd4 q_xd3 q_xd2 q_xd1 q_xd0 q_cm_init q_cm2 q_cm1 q_ph_s q_sel1r q_sel2r q_ph_p q_ph_c q_ph_a q_ph_l q_rst] seq_logic
aout [q_plane1 q_plane0 q_valid q_busy q_xd15 q_xd14 q_xd13 q_xd12 q_xd11 q_xd10 q_xd9 q_xd8 q_xd7 q_xd6 q_xd5 q_xd4 q_xd3 q_xd2 q_xd1 q_xd0 q_cm_init q_cm2 q_cm1 q_ph_s q_sel1r q_sel2r q_ph_p q_ph_c q_ph_a q_ph_l q_rst]
+ [a_plane1 a_plane0 a_valid a_busy a_xd15 a_xd14 a_xd13 a_xd12 a_xd11 a_xd10 a_xd9 a_xd8 a_xd7 a_xd6 a_xd5 a_xd4 a_xd3 a_xd2 a_xd1 a_xd0 a_cm_init a_cm2 a_cm1 a_ph_s a_sel1r a_sel2r a_ph_p a_ph_c a_ph_a a_ph_l a_rst] seq_out

rdrive_rst a_rst rst 1k
rdrive_ph_l a_ph_l ph_l 1k
rdrive_ph_a a_ph_a ph_a 1k
rdrive_ph_c a_ph_c ph_c 1k
rdrive_ph_p a_ph_p ph_p 1k
rdrive_sel2r a_sel2r sel2r 1k
rdrive_sel1r a_sel1r sel1r 1k
rdrive_ph_s a_ph_s ph_s 1k
rdrive_cm1 a_cm1 cm1 1k
rdrive_cm2 a_cm2 cm2 1k
rdrive_cm_init a_cm_init cm_init 1k
rdrive_xd0 a_xd0 xd0 1k
rdrive_xd1 a_xd1 xd1 1k
rdrive_xd2 a_xd2 xd2 1k
rdrive_xd3 a_xd3 xd3 1k
rdrive_xd4 a_xd4 xd4 1k
rdrive_xd5 a_xd5 xd5 1k
rdrive_xd6 a_xd6 xd6 1k
rdrive_xd7 a_xd7 xd7 1k
rdrive_xd8 a_xd8 xd8 1k
rdrive_xd9 a_xd9 xd9 1k
rdrive_xd10 a_xd10 xd10 1k
rdrive_xd11 a_xd11 xd11 1k
rdrive_xd12 a_xd12 xd12 1k
rdrive_xd13 a_xd13 xd13 1k
rdrive_xd14 a_xd14 xd14 1k
rdrive_xd15 a_xd15 xd15 1k
rdrive_busy a_busy busy 1k
rdrive_valid a_valid valid 1k
rdrive_plane0 a_plane0 plane0 1k
rdrive_plane1 a_plane1 plane1 1k
.ends
