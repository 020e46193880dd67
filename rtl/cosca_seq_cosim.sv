`timescale 1ns / 1ps

// one input and one output vector, because d_cosim maps ports by position
module cosca_seq_cosim (
    input  logic [21:0] in,
    output logic [30:0] out
);

  cosca_seq sequencer (
      .clk    (in[0]),
      .rst_n  (in[1]),
      .pd     (in[2]),
      .start  (in[3]),
      .planes (in[5:4]),
      .x      (in[21:6]),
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
