`timescale 1ns / 1ps

module cosca_seq_core (
    input  logic        clk,
    input  logic        reset,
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

  // plain vectors rather than an enum, so that a testbench can force a state unknown
  localparam logic [2:0] WAKE = 3'd0, IDLE = 3'd1, RESET = 3'd2, PLANE = 3'd3, HOLD = 3'd4;

  // period and state
  logic       free_clk, period_clk, x_clk, xd_clk;
  logic [2:0] state, state_next;
  logic [3:0] tick;
  logic       wake_second;
  logic [1:0] last_plane;
  logic [1:0] plane_index, plane_index_next;
  logic       boundary;

  assign boundary = (tick == 4'd15);

  // start request, taken on any edge with its plane count
  logic       request;
  logic [1:0] request_planes;
  logic       serve;

  always_comb begin
    state_next       = state;
    plane_index_next = plane_index;
    serve            = 1'b0;
    if (boundary) begin
      case (state)
        WAKE, IDLE: if (state == IDLE || wake_second) begin
                 serve = request;
                 if (request) state_next = RESET;
                 else         state_next = IDLE;
               end
        RESET: begin
                 state_next       = PLANE;
                 plane_index_next = 2'd0;
               end
        PLANE: if (plane_index == last_plane) state_next = HOLD;
               else plane_index_next = plane_index + 2'd1;
        HOLD:  begin
                 serve = request;
                 if (request) state_next = RESET;
                 else         state_next = IDLE;
               end
        default: state_next = WAKE;
      endcase
    end
  end

  // tick counter and request, on every tick
  always_ff @(posedge free_clk or posedge reset)
    if (reset) begin
      tick           <= 4'd0;
      request        <= 1'b0;
      request_planes <= 2'd0;
    end else begin
      tick <= tick + 4'd1;
      if (start) begin
        request        <= 1'b1;
        request_planes <= planes;
      end else if (serve) begin
        request <= 1'b0;
      end
    end

  // state, which moves only at a period boundary
  always_ff @(posedge period_clk or posedge reset)
    if (reset) begin
      state       <= WAKE;
      wake_second <= 1'b0;
      plane_index <= 2'd0;
      last_plane  <= 2'd0;
    end else begin
      state       <= state_next;
      plane_index <= plane_index_next;
      if (state == WAKE) wake_second <= 1'b1;
      if (serve) last_plane <= request_planes;
    end

  // controls for the tick that follows the edge
  logic [3:0] t;
  logic [2:0] s;
  logic       wake_second_next;
  logic       single, first_plane, early, accumulate;
  logic       wake_cm_init, wake_alternate, share;
  logic [3:0] t_next;

  assign t                = tick + 4'd1;
  assign s                = state_next;
  assign wake_second_next = wake_second | (state == WAKE && boundary);
  assign single           = (last_plane == 2'd0);
  assign first_plane      = (plane_index_next == 2'd0);
  assign early            = (t <= 4'd5);
  assign accumulate       = (t >= 4'd7) && (t <= 4'd14);
  // cm_init is short: while it holds the cmfb open, the outputs run to a rail as the bias comes up, and the
  // common-mode loop then has to slew them back before the first conversion
  assign wake_cm_init     = (s == WAKE) && !wake_second_next && (t <= 4'd3);
  assign wake_alternate   = (s == WAKE) && !wake_cm_init;
  // the cmfb's capacitors swap every second tick, so that each transfer has two ticks for the common-mode
  // loop to settle; the pairs fall so that the last before tick 15 is a whole one
  assign t_next           = t + 4'd1;
  assign share            = t_next[1];

  logic rst_d, ph_l_d, ph_a_d, ph_c_d, ph_p_d, sel2r_d, ph_s_d, cm1_d, cm2_d, cm_init_d;
  logic valid_d, busy_d;

  always_comb begin
    rst_d     = 1'b0;
    ph_l_d    = 1'b0;
    ph_a_d    = 1'b0;
    ph_c_d    = 1'b0;
    ph_p_d    = 1'b0;
    sel2r_d   = sel2r;
    ph_s_d    = 1'b0;
    cm1_d     = 1'b0;
    cm2_d     = 1'b0;
    cm_init_d = 1'b0;
    valid_d   = 1'b0;
    busy_d    = 1'b0;

    case (s)
      WAKE: begin
        rst_d     = 1'b1;
        ph_l_d    = 1'b1;
        ph_p_d    = 1'b1;
        sel2r_d   = 1'b1;
        cm_init_d = wake_cm_init;
        cm1_d     = wake_alternate && !share;
        cm2_d     = wake_alternate && share;
      end
      IDLE, RESET: begin
        rst_d   = (t != 4'd15);
        ph_l_d  = (t != 4'd15);
        ph_p_d  = (t != 4'd15);
        sel2r_d = 1'b1;
        busy_d  = (s == RESET);
      end
      PLANE: begin
        busy_d  = 1'b1;
        ph_l_d  = early;
        ph_a_d  = accumulate;
        if (single) begin
          ph_c_d = early;
        end else begin
          ph_p_d = early;
          ph_c_d = accumulate;
        end
        // 2R stays selected through the precharge before plane 0 and drops in its gap
        if (t == 4'd6) sel2r_d = 1'b0;
        if (!first_plane && t <= 4'd5) sel2r_d = 1'b0;
      end
      HOLD: begin
        busy_d  = 1'b1;
        ph_l_d  = early;
        ph_s_d  = (t != 4'd15);
        valid_d = 1'b1;
      end
      default: ;
    endcase

    // the reset period refreshes as the wake-up does, so the cmfb has settled before each plane. The hold keeps cm2
    // and does not refresh, so a hold that follows the wake-up holds the common mode of later ones
    if (s == RESET) begin
      cm1_d = (t <= 4'd14) && !share;
      cm2_d = (t <= 4'd14) && share;
    end else if (s == HOLD) begin
      cm2_d = (t <= 4'd14);
    end else if (s != WAKE) begin
      cm1_d = (t <= 4'd6);
      cm2_d = (t >= 4'd8) && (t <= 4'd14);
    end
  end

  // clock gates
  // Every register group, the free-running one included, is clocked through a gate of the same kit cell with a
  // similar load (14 to 18 flip-flops), so the skew between groups stays well under a clock-to-output delay.
  logic x_load, xd_load, xd_on;

  assign x_load  = (s == PLANE) && (t == 4'd0);
  // xd rises at tick 8 of a plane period and falls at tick 1 of the next once it has risen. The enable is
  // written from the present tick and state (the edge into tick 8 leaves tick 7, where the state cannot move),
  // so the next-state decode stays off it: it must settle before the gate's own clock edge, while the
  // registers that feed it are clocked through the free-running gate
  assign xd_load = (tick == 4'd7 && state == PLANE) || (tick == 4'd0 && xd_on);

  cosca_clock_gate free_gate   (.clk(clk), .enable(1'b1),     .gated_clk(free_clk));
  cosca_clock_gate period_gate (.clk(clk), .enable(boundary), .gated_clk(period_clk));
  cosca_clock_gate x_gate      (.clk(clk), .enable(x_load),   .gated_clk(x_clk));
  cosca_clock_gate xd_gate     (.clk(clk), .enable(xd_load),  .gated_clk(xd_clk));

  // phase registers, on every tick
  always_ff @(posedge free_clk or posedge reset)
    if (reset) begin
      rst     <= 1'b1;
      ph_l    <= 1'b1;
      ph_a    <= 1'b0;
      ph_c    <= 1'b0;
      ph_p    <= 1'b1;
      sel2r   <= 1'b1;
      sel1r   <= 1'b0;
      ph_s    <= 1'b0;
      cm1     <= 1'b0;
      cm2     <= 1'b0;
      cm_init <= 1'b1;
    end else begin
      rst     <= rst_d;
      ph_l    <= ph_l_d;
      ph_a    <= ph_a_d;
      ph_c    <= ph_c_d;
      ph_p    <= ph_p_d;
      sel2r   <= sel2r_d;
      sel1r   <= ~sel2r_d;
      ph_s    <= ph_s_d;
      cm1     <= cm1_d;
      cm2     <= cm2_d;
      cm_init <= cm_init_d;
    end

  // activations, at tick 0 of a plane period
  logic [15:0] x_held;

  always_ff @(posedge x_clk or posedge reset)
    if (reset) x_held <= 16'd0;
    else       x_held <= x;

  // row drive
  // The gate is opened only where xd rises or must fall, and the data come from these registers and x_held
  // alone, so no edge of another group reaches them in their hold window.
  always_ff @(posedge xd_clk or posedge reset)
    if (reset) begin
      xd    <= 16'd0;
      xd_on <= 1'b0;
    end else begin
      xd    <= xd_on ? 16'd0 : x_held;
      xd_on <= ~xd_on;
    end

  // status, which changes only at a period boundary
  always_ff @(posedge period_clk or posedge reset)
    if (reset) begin
      busy  <= 1'b0;
      valid <= 1'b0;
      plane <= 2'd0;
    end else begin
      busy  <= busy_d;
      valid <= valid_d;
      plane <= (s == PLANE) ? plane_index_next : 2'd0;
    end

endmodule

// latch-based clock gate: the kit's cell in synthesis, its function in simulation
module cosca_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.GCLK(gated_clk), .CLK(clk), .GATE(enable));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
