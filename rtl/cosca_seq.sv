`timescale 1ns / 1ps

module cosca_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [1:0]  planes,
    input  logic [15:0] x,
    output logic        rst,
    output logic        ph_l,
    output logic        ph_a,
    output logic        ph_c,
    output logic        ph_p,
    output logic        sel2r,
    output logic        sel1r,
    output logic        ph_s,
    output logic        cm1,
    output logic        cm2,
    output logic        cm_init,
    output logic [15:0] xd,
    output logic        busy,
    output logic        valid,
    output logic [1:0]  plane
);

  logic reset;
  logic [30:0] core_out;

  cosca_seq_core core (
      .clk    (clk),
      .reset  (reset),
      .start  (start),
      .planes (planes),
      .x      (x),
      .rst    (core_out[0]),
      .ph_l   (core_out[1]),
      .ph_a   (core_out[2]),
      .ph_c   (core_out[3]),
      .ph_p   (core_out[4]),
      .sel2r  (core_out[5]),
      .sel1r  (core_out[6]),
      .ph_s   (core_out[7]),
      .cm1    (core_out[8]),
      .cm2    (core_out[9]),
      .cm_init(core_out[10]),
      .xd     (core_out[26:11]),
      .busy   (core_out[27]),
      .valid  (core_out[28]),
      .plane  (core_out[30:29])
  );

  cosca_seq_aon aon (
      .clk     (clk),
      .rst_n   (rst_n),
      .pd      (pd),
      .core_out(core_out),
      .reset   (reset),
      .out     ({plane, valid, busy, xd, cm_init, cm2, cm1, ph_s, sel1r, sel2r, ph_p, ph_c, ph_a, ph_l, rst})
  );

endmodule

// always-on part: stays on vdd while the core's cells sit behind the pd header
module cosca_seq_aon (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [30:0] core_out,
    output logic        reset,
    output logic [30:0] out
);

  // wake-up levels: rst, ph_l, ph_p, sel2r and cm_init high, the rest low
  localparam logic [30:0] WAKE_HIGH = 31'b000_0000_0000_0000_0000_0100_0011_0011;

  // release synchroniser, set at once by pd or rst_n with or without clk
  logic       async_reset;
  logic [1:0] sync;

  assign async_reset = pd | ~rst_n;

  always_ff @(posedge clk or posedge async_reset)
    if (async_reset) sync <= 2'b11;
    else             sync <= {sync[0], 1'b0};

  assign reset = sync[1];

  // isolation: gates, not clamps, so no output drives the cut supply
  assign out = reset ? WAKE_HIGH : core_out;

endmodule
