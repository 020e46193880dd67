`timescale 1ns / 1ps

package cosca_seq_periods;
  typedef enum int {WAKE_FIRST, WAKE_SECOND, IDLE, CLEAR, PLANE, HOLD} period_t;
endpackage

// reference of the sequencing table, kept apart from the RTL: it follows periods and ticks, and each output is a
// lookup on the period, the tick and the conversion
module cosca_seq_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        start,
    input  logic [1:0]  planes,
    input  logic [15:0] x,
    output logic [30:0] expected
);

  import cosca_seq_periods::*;

  period_t     period, previous;
  int          tick;
  int          plane_number;
  int          plane_count;
  int          edges_after_release;
  bit          pending;
  int          pending_count;
  logic [15:0] plane_bits, previous_bits;

  function automatic void restart();
    period              = WAKE_FIRST;
    previous            = WAKE_FIRST;
    tick                = 0;
    plane_number        = 0;
    plane_count         = 1;
    edges_after_release = 0;
    pending             = 0;
    pending_count       = 1;
    plane_bits          = '0;
    previous_bits       = '0;
  endfunction

  initial restart();

  // one clk edge of an awake sequencer
  function automatic void advance(input bit request, input int count, input logic [15:0] bits);
    bit served = 0;

    tick = tick + 1;
    if (tick == 16) begin
      tick          = 0;
      previous      = period;
      previous_bits = plane_bits;
      case (period)
        WAKE_FIRST: period = WAKE_SECOND;
        WAKE_SECOND, IDLE, HOLD:
          if (pending) begin
            period      = CLEAR;
            plane_count = pending_count;
            served      = 1;
          end else begin
            period = IDLE;
          end
        CLEAR: begin
          period       = PLANE;
          plane_number = 0;
          plane_bits   = bits;
        end
        PLANE:
          if (plane_number == plane_count - 1) begin
            period = HOLD;
          end else begin
            plane_number = plane_number + 1;
            plane_bits   = bits;
          end
      endcase
    end

    // a start on the serving edge is a new request
    if (request) begin
      pending       = 1;
      pending_count = count;
    end else if (served) begin
      pending = 0;
    end
  endfunction

  // pd and rst_n act at once; the sequencer moves on the third clk edge after both are released
  always @(posedge clk or posedge pd or negedge rst_n)
    if (pd || !rst_n)                restart();
    else if (edges_after_release < 2) edges_after_release = edges_after_release + 1;
    else                              advance(start, planes + 1, x);

  // outputs of the period and tick
  logic rst_w, ph_l_w, ph_a_w, ph_c_w, ph_p_w, sel2r_w, ph_s_w, cm1_w, cm2_w, cm_init_w, busy_w, valid_w;
  logic [15:0] xd_w;
  logic [1:0]  plane_w;

  always_comb begin
    bit early, late, refresh_pair, once_first, once_second;

    {rst_w, ph_l_w, ph_a_w, ph_c_w, ph_p_w, ph_s_w, cm1_w, cm2_w, cm_init_w, busy_w, valid_w} = '0;
    xd_w    = '0;
    plane_w = '0;
    sel2r_w = 1'b0;

    early        = (tick <= 5);
    late         = (tick >= 7) && (tick <= 14);
    refresh_pair = (tick % 4 == 1) || (tick % 4 == 2);
    once_first   = (tick <= 6);
    once_second  = (tick >= 8) && (tick <= 14);

    // switches
    case (period)
      WAKE_FIRST, WAKE_SECOND: begin
        {rst_w, ph_l_w, ph_p_w} = 3'b111;
        sel2r_w = 1'b1;
      end
      IDLE, CLEAR: begin
        {rst_w, ph_l_w, ph_p_w} = {3{tick != 15}};
        sel2r_w = 1'b1;
        busy_w  = (period == CLEAR);
      end
      PLANE: begin
        busy_w  = 1'b1;
        plane_w = 2'(plane_number);
        ph_l_w  = early;
        ph_a_w  = late;
        if (plane_count == 1) begin
          ph_c_w = early;
        end else begin
          ph_p_w = early;
          ph_c_w = late;
        end
        sel2r_w = (plane_number == 0) && early;
        if (tick >= 8) xd_w = plane_bits;
      end
      HOLD: begin
        busy_w  = 1'b1;
        valid_w = 1'b1;
        ph_l_w  = early;
        ph_s_w  = (tick != 15);
      end
    endcase

    // the previous plane's rows stay driven into tick 0
    if (tick == 0 && previous == PLANE) xd_w = previous_bits;

    // common-mode feedback
    case (period)
      WAKE_FIRST:
        if (tick <= 3) begin
          cm_init_w = 1'b1;
        end else begin
          cm1_w = !refresh_pair;
          cm2_w = refresh_pair;
        end
      WAKE_SECOND: begin
        cm1_w = !refresh_pair;
        cm2_w = refresh_pair;
      end
      CLEAR: begin
        cm1_w = (tick != 15) && !refresh_pair;
        cm2_w = (tick != 15) && refresh_pair;
      end
      IDLE, PLANE: begin
        cm1_w = once_first;
        cm2_w = once_second;
      end
      HOLD: cm2_w = (tick != 15);
    endcase
  end

  assign expected = {plane_w, valid_w, busy_w, xd_w, cm_init_w, cm2_w, cm1_w, ph_s_w, !sel2r_w, sel2r_w, ph_p_w,
                     ph_c_w, ph_a_w, ph_l_w, rst_w};

endmodule
