`timescale 1ns / 1ps

module sequencer_requests;

  logic clk = 0, rst_n = 0, pd = 0, start = 0;
  logic [1:0] planes = 0;
  logic [15:0] x = 16'hffff;
  logic rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init, busy, valid;
  logic [15:0] xd;
  logic [1:0] plane;

  cosca_seq sequencer (.*);

  always #1.25 clk = ~clk;

  integer accumulates = 0, holds = 0;
  always @(posedge ph_a) accumulates = accumulates + 1;
  always @(posedge valid) holds = holds + 1;

  task automatic wait_ticks(input integer count);
    repeat (count) @(posedge clk);
  endtask

  task automatic pulse_start(input logic [1:0] count);
    @(negedge clk);
    start = 1;
    planes = count;
    @(negedge clk);
    start = 0;
    planes = 0;
  endtask

  initial begin
    #3 rst_n = 1;

    // one-cycle request while idle, away from a boundary
    wait_ticks(70);
    while (sequencer.core.tick != 4'd5 || sequencer.core.state != sequencer.core.IDLE) @(posedge clk);
    pulse_start(2'd3);
    wait (valid);
    @(negedge valid);
    $display("case idle_pulse accumulates = %0d holds = %0d", accumulates, holds);

    // a request made during the hold starts at the next boundary
    accumulates = 0;
    holds = 0;
    wait_ticks(40);
    pulse_start(2'd1);
    wait (valid);
    wait_ticks(3);
    pulse_start(2'd0);
    @(negedge valid);
    wait_ticks(1);
    $display("case hold_request state = %0d tick = %0d busy = %b", sequencer.core.state, sequencer.core.tick, busy);
    wait (valid);
    @(negedge valid);
    $display("case hold_request accumulates = %0d holds = %0d", accumulates, holds);

    // pd with the clock stopped forces the wake-up state
    force clk = 0;
    #5 pd = 1;
    #5 $display("case pd_stopped state = %0d cm_init = %b rst = %b busy = %b", sequencer.core.state, cm_init, rst, busy);
    pd = 0;
    release clk;
    wait_ticks(4);
    $display("case pd_release state = %0d cm_init = %b", sequencer.core.state, cm_init);
    $finish;
  end

endmodule
