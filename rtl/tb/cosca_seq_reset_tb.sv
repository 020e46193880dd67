`timescale 1ns / 1ps

module cosca_seq_reset_tb;

  logic        clk = 0, rst_n = 1, pd = 0, start = 0;
  logic [1:0]  planes = 0;
  logic [15:0] x = 16'h5a3c;
  logic        rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init, busy, valid;
  logic [15:0] xd;
  logic [1:0]  plane;
  logic [30:0] observed;

  cosca_seq dut (.*);

  assign observed = {plane, valid, busy, xd, cm_init, cm2, cm1, ph_s, sel1r, sel2r, ph_p, ph_c, ph_a, ph_l, rst};

  // a wake-up, the reset period, four planes and the hold, with some idle ticks after
  localparam int CONVERSION_TICKS = 32 + 16 * 6 + 20;
  localparam int WATCH_TICKS      = 40;
  string ways [3] = '{"rst_n", "pd_running", "pd_stopped"};

  bit running = 1;
  always #1.25 clk = running ? ~clk : 1'b0;

  integer x_seed = 5;
  always @(negedge clk) #0.1 x = 16'($random(x_seed));

  // every output bit after the first reset, on every tick and around each pd and rst_n step
  string case_name = "power_up";
  bit    watching = 0;
  int    samples = 0, unknown = 0;

  task automatic sample();
    if (!watching) return;
    samples++;
    for (int index = 0; index < 31; index++)
      if (observed[index] === 1'bx || observed[index] === 1'bz) begin
        unknown++;
        if (unknown <= 20) $display("unknown %s at %0.2f ns: output bit %0d is %b", case_name, $realtime, index,
                                    observed[index]);
      end
  endtask

  always @(negedge clk) sample();

  task automatic next_tick();
    @(negedge clk);
    #0.2;
  endtask

  // the cut supply leaves every register of the core and every gate's latch unknown
  task automatic scramble();
    force dut.core.state = 'x;
    force dut.core.tick = 'x;
    force dut.core.wake_second = 'x;
    force dut.core.plane_index = 'x;
    force dut.core.last_plane = 'x;
    force dut.core.request = 'x;
    force dut.core.request_planes = 'x;
    force dut.core.rst = 'x;
    force dut.core.ph_l = 'x;
    force dut.core.ph_a = 'x;
    force dut.core.ph_c = 'x;
    force dut.core.ph_p = 'x;
    force dut.core.sel2r = 'x;
    force dut.core.sel1r = 'x;
    force dut.core.ph_s = 'x;
    force dut.core.cm1 = 'x;
    force dut.core.cm2 = 'x;
    force dut.core.cm_init = 'x;
    force dut.core.x_held = 'x;
    force dut.core.xd = 'x;
    force dut.core.xd_on = 'x;
    force dut.core.busy = 'x;
    force dut.core.valid = 'x;
    force dut.core.plane = 'x;
    force dut.core.free_gate.enable_latched = 'x;
    force dut.core.x_gate.enable_latched = 'x;
    force dut.core.xd_gate.enable_latched = 'x;
    force dut.core.period_gate.enable_latched = 'x;
    #0.1;
    release dut.core.state;
    release dut.core.tick;
    release dut.core.wake_second;
    release dut.core.plane_index;
    release dut.core.last_plane;
    release dut.core.request;
    release dut.core.request_planes;
    release dut.core.rst;
    release dut.core.ph_l;
    release dut.core.ph_a;
    release dut.core.ph_c;
    release dut.core.ph_p;
    release dut.core.sel2r;
    release dut.core.sel1r;
    release dut.core.ph_s;
    release dut.core.cm1;
    release dut.core.cm2;
    release dut.core.cm_init;
    release dut.core.x_held;
    release dut.core.xd;
    release dut.core.xd_on;
    release dut.core.busy;
    release dut.core.valid;
    release dut.core.plane;
    release dut.core.free_gate.enable_latched;
    release dut.core.x_gate.enable_latched;
    release dut.core.xd_gate.enable_latched;
    release dut.core.period_gate.enable_latched;
  endtask

  // a request taken on the first edge after release
  task automatic request(input int count);
    start  = 1;
    planes = 2'(count - 1);
    repeat (4) next_tick();
    start  = 0;
    planes = 2'(count);
  endtask

  // each way of entering and leaving reset, from the tick the sequencer has reached
  task automatic reset_by(input int way);
    case (way)
      0: begin
        rst_n = 0;
        #0.3 sample();
        repeat (2) next_tick();
        rst_n = 1;
      end
      1: begin
        pd = 1;
        #0.3 sample();
        repeat (2) next_tick();
        pd = 0;
      end
      default: begin
        running = 0;
        #1.0 pd = 1;
        #0.3 sample();
        scramble();
        #2.0 sample();
        pd = 0;
        #0.3 sample();
        #1.0 running = 1;
      end
    endcase
  endtask

  initial begin
    // power-up with every register unknown
    #1 rst_n = 0;
    watching = 1;
    #0.3 sample();
    repeat (2) next_tick();
    rst_n = 1;
    request(3);
    repeat (WATCH_TICKS) next_tick();

    for (int way = 0; way < 3; way++)
      for (int count = 1; count <= 4; count++)
        for (int ticks = 0; ticks < CONVERSION_TICKS; ticks++) begin
          case_name = $sformatf("%s_planes%0d_tick%0d", ways[way], count, ticks);
          reset_by(0);
          request(count);
          repeat (ticks) next_tick();
          reset_by(way);
          request(4);
          repeat (WATCH_TICKS) next_tick();
        end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
