`timescale 1ns / 1ps

// the sequencer's core alone, for testbenches that draw its always-on part as kit cells: one input and one
// output vector, because d_cosim maps ports by position
module cosca_seq_core_cosim (
    input  logic [20:0] in,
    output logic [30:0] out
);

  cosca_seq_core core (
      .clk    (in[0]),
      .reset  (in[1]),
      .start  (in[2]),
      .planes (in[4:3]),
      .x      (in[20:5]),
      .rst    (out[0]),
      .ph_l   (out[1]),
      .ph_a   (out[2]),
      .ph_c   (out[3]),
      .ph_p   (out[4]),
      .sel2r  (out[5]),
      .sel1r  (out[6]),
      .ph_s   (out[7]),
      .cm1    (out[8]),
      .cm2    (out[9]),
      .cm_init(out[10]),
      .xd     (out[26:11]),
      .busy   (out[27]),
      .valid  (out[28]),
      .plane  (out[30:29])
  );

endmodule
