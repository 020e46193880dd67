`timescale 1ns / 1ps

module cosca_seq_tb;

  import cosca_seq_periods::*;

  logic        clk = 0, rst_n = 1, pd = 0, start = 0;
  logic [1:0]  planes = 0;
  logic [15:0] x = 0;
  logic        rst, ph_l, ph_a, ph_c, ph_p, sel2r, sel1r, ph_s, cm1, cm2, cm_init, busy, valid;
  logic [15:0] xd;
  logic [1:0]  plane;
  logic [30:0] expected, observed;

  cosca_seq dut (.*);
  cosca_seq_model model (.clk, .rst_n, .pd, .start, .planes, .x, .expected);

  assign observed = {plane, valid, busy, xd, cm_init, cm2, cm1, ph_s, sel1r, sel2r, ph_p, ph_c, ph_a, ph_l, rst};

  localparam int RST = 0, PH_L = 1, PH_A = 2, PH_C = 3, PH_P = 4, SEL2R = 5, SEL1R = 6, PH_S = 7;
  localparam int CM1 = 8, CM2 = 9, CM_INIT = 10, XD = 11, BUSY = 27, VALID = 28, PLANE_BIT = 29;
  localparam int TICK_LIMIT = 400;

  function automatic string output_name(input int index);
    string controls [11] = '{"rst", "ph_l", "ph_a", "ph_c", "ph_p", "sel2r", "sel1r", "ph_s", "cm1", "cm2",
                             "cm_init"};
    if (index < XD)        return controls[index];
    if (index < BUSY)      return $sformatf("xd%0d", index - XD);
    if (index == BUSY)     return "busy";
    if (index == VALID)    return "valid";
    return $sformatf("plane%0d", index - PLANE_BIT);
  endfunction

  // clock, stopped low on request
  bit running = 1;
  always #1.25 clk = running ? ~clk : 1'b0;

  // activations change on every tick, so only the one taken at tick 0 of a plane may reach xd
  integer x_seed = 11, planes_seed = 23, random_seed = 37;
  bit     x_random = 1, planes_random = 0;
  always @(negedge clk) begin
    #0.1;
    if (x_random) x = 16'($random(x_seed));
    if (planes_random) planes = 2'($random(planes_seed));
  end

  // results
  string       case_name = "power_up";
  string       failed_cases [$];
  int          case_misses = 0;
  int          cases = 0, checks = 0, fails = 0;
  bit          async_event = 1;
  logic [30:0] last_observed;

  task automatic end_case();
    if (case_misses > 0) failed_cases.push_back($sformatf("%s: %0d mismatches", case_name, case_misses));
    case_misses = 0;
  endtask

  task automatic begin_case(input string name);
    end_case();
    case_name = name;
    cases++;
  endtask

  task automatic miss(input string what);
    fails++;
    case_misses++;
    if (case_misses <= 6) $display("miss %s at %0.2f ns: %s", case_name, $realtime, what);
  endtask

  function automatic bit lines_held(input logic [30:0] levels);
    return levels[PH_L] === 1'b1 || levels[PH_A] === 1'b1;
  endfunction

  task automatic apart(input int first, input int second);
    if (observed[first] === 1'b1 && observed[second] === 1'b1)
      miss($sformatf("%s and %s both high", output_name(first), output_name(second)));
    else if (!async_event && (last_observed[first] === 1'b1 && observed[second] === 1'b1 ||
                              last_observed[second] === 1'b1 && observed[first] === 1'b1))
      miss($sformatf("%s and %s with no tick between", output_name(first), output_name(second)));
  endtask

  // every output against the reference, and the rules that the reference does not state
  task automatic sample();
    checks++;
    for (int index = 0; index < 31; index++)
      if (observed[index] !== expected[index])
        miss($sformatf("%s is %b, expected %b (%s tick %0d)", output_name(index), observed[index],
                       expected[index], place(model.period, model.plane_number), model.tick));

    apart(PH_L, PH_A);
    apart(PH_C, PH_P);
    apart(RST, PH_A);
    apart(RST, PH_C);
    apart(PH_A, PH_S);
    if (cm1 === 1'b1 && cm2 === 1'b1) miss("cm1 and cm2 both high");
    if (sel1r !== ~sel2r) miss("sel1r is not the complement of sel2r");
    // the cell drivers move only while a line switch is closed on both sides of the edge
    if (!async_event && xd !== last_observed[BUSY-1:XD] && !(lines_held(last_observed) && lines_held(observed)))
      miss("xd moved while the lines were open");

    last_observed = observed;
    async_event   = 0;
  endtask

  always @(negedge clk) sample();

  // stimulus steps
  task automatic next_tick();
    @(negedge clk);
    #0.2;
  endtask

  task automatic reach(input period_t period, input int tick, input int plane_number = 0);
    for (int count = 0; count < TICK_LIMIT; count++) begin
      if (model.period == period && model.tick == tick && (period != PLANE || model.plane_number == plane_number))
        return;
      next_tick();
    end
    miss($sformatf("%s tick %0d never came", place(period, plane_number), tick));
  endtask

  task automatic settle_idle();
    for (int count = 0; count < TICK_LIMIT; count++) begin
      if (model.period == IDLE && !model.pending && model.tick == 4) return;
      next_tick();
    end
    miss("the sequencer never went idle");
  endtask

  // start for some clk edges; planes are free as soon as start falls
  task automatic request(input int count, input int edges = 1);
    start  = 1;
    planes = 2'(count - 1);
    repeat (edges) next_tick();
    start  = 0;
    planes = 2'($random(planes_seed));
  endtask

  task automatic set_pd(input logic level);
    pd          = level;
    async_event = 1;
  endtask

  task automatic set_rst_n(input logic level);
    rst_n       = level;
    async_event = 1;
  endtask

  // pd over some clk edges with the clock running, or between two edges for 0 edges
  task automatic pd_running(input int edges);
    set_pd(1);
    #0.3 sample();
    if (edges == 0) #0.3;
    else repeat (edges) next_tick();
    set_pd(0);
  endtask

  // clk stopped low, pd raised and released, clk started again
  task automatic pd_stopped();
    running = 0;
    #1.0 set_pd(1);
    #0.5 sample();
    #3.0 sample();
    set_pd(0);
    #0.5 sample();
    #1.1 running = 1;
  endtask

  // a fresh wake-up, released at once
  task automatic wake_up();
    pd_stopped();
    next_tick();
  endtask

  // brings the sequencer to a tick of a period, with a conversion of four planes where one is needed
  task automatic go_to(input period_t period, input int tick, input int plane_number = 0);
    case (period)
      WAKE_FIRST, WAKE_SECOND: wake_up();
      IDLE: ;
      default: begin
        settle_idle();
        request(4);
      end
    endcase
    reach(period, tick, plane_number);
  endtask

  // Icarus gives no name() of an enum argument, so the names are spelled out
  function automatic string place(input period_t period, input int plane_number);
    string name;
    case (period)
      WAKE_FIRST:  name = "wake_first";
      WAKE_SECOND: name = "wake_second";
      IDLE:        name = "idle";
      CLEAR:       name = "reset";
      PLANE:       name = $sformatf("plane%0d", plane_number);
      default:     name = "hold";
    endcase
    return name;
  endfunction

  // the periods that a request can meet, plane periods by their number in a four-plane conversion
  period_t periods [9] = '{WAKE_FIRST, WAKE_SECOND, IDLE, CLEAR, PLANE, PLANE, PLANE, PLANE, HOLD};
  int      plane_of [9] = '{0, 0, 0, 0, 0, 1, 2, 3, 0};

  int draw;

  initial begin
    // power-up with clk stopped and pd high, then rst_n
    begin_case("power_up");
    running = 0;
    #1 set_pd(1);
    set_rst_n(0);
    #2 sample();
    set_pd(0);
    #2.1 sample();
    running = 1;
    #3.3 set_rst_n(1);
    settle_idle();

    // one to four planes from idle
    for (int count = 1; count <= 4; count++) begin
      begin_case($sformatf("planes_%0d", count));
      reach(IDLE, 3);
      request(count);
      settle_idle();
    end

    // back-to-back requests: one taken in the reset period, one in a plane, one in the hold
    begin_case("back_to_back");
    reach(IDLE, 9);
    request(2);
    reach(CLEAR, 4);
    request(3);
    reach(PLANE, 11, 2);
    request(1);
    reach(HOLD, 6);
    request(4);
    settle_idle();

    begin_case("start_held");
    reach(IDLE, 0);
    start  = 1;
    planes = 2'd2;
    repeat (150) next_tick();
    start = 0;
    settle_idle();

    // planes moving on every tick once the request is taken
    begin_case("planes_changed");
    reach(IDLE, 7);
    request(4);
    planes_random = 1;
    settle_idle();
    planes_random = 0;

    // a one-cycle start at each tick of each period
    foreach (periods[index])
      for (int tick = 0; tick < 16; tick++) begin
        begin_case($sformatf("start_%s_tick%0d", place(periods[index], plane_of[index]), tick));
        go_to(periods[index], tick, plane_of[index]);
        request((tick + index) % 4 + 1);
        settle_idle();
      end

    // a one-cycle start on each of the first edges after a release; the first two are not seen
    for (int edge_number = 1; edge_number <= 4; edge_number++) begin
      begin_case($sformatf("start_release_edge%0d", edge_number));
      pd_stopped();
      repeat (edge_number - 1) next_tick();
      request(2);
      settle_idle();
    end

    // start high through a release is taken on the first edge that the sequencer sees
    begin_case("start_over_release");
    start  = 1;
    planes = 2'd1;
    pd_stopped();
    repeat (4) next_tick();
    start = 0;
    settle_idle();

    // pd at each tick of each period, with clk running and stopped, and a pulse between two edges
    foreach (periods[index])
      for (int tick = 0; tick < 16; tick++) begin
        begin_case($sformatf("pd_running_%s_tick%0d", place(periods[index], plane_of[index]), tick));
        go_to(periods[index], tick, plane_of[index]);
        pd_running(3);
        settle_idle();

        begin_case($sformatf("pd_stopped_%s_tick%0d", place(periods[index], plane_of[index]), tick));
        go_to(periods[index], tick, plane_of[index]);
        pd_stopped();
        settle_idle();
      end

    foreach (periods[index]) begin
      begin_case($sformatf("pd_short_%s", place(periods[index], plane_of[index])));
      go_to(periods[index], 9, plane_of[index]);
      pd_running(0);
      settle_idle();

      begin_case($sformatf("rst_n_%s", place(periods[index], plane_of[index])));
      go_to(periods[index], 12, plane_of[index]);
      set_rst_n(0);
      #0.3 sample();
      repeat (2) next_tick();
      set_rst_n(1);
      settle_idle();
    end

    // random requests, plane counts, pd and rst_n
    begin_case("random");
    planes_random = 1;
    for (int count = 0; count < 6000; count++) begin
      draw = $unsigned($random(random_seed)) % 1000;
      if (draw < 60)       start = ~start;
      else if (draw < 63)  pd_running(1 + draw % 3);
      else if (draw < 65)  pd_stopped();
      else if (draw < 67) begin
        set_rst_n(0);
        next_tick();
        set_rst_n(1);
      end
      next_tick();
    end
    start         = 0;
    planes_random = 0;
    settle_idle();

    end_case();
    foreach (failed_cases[index]) $display("failed case %s", failed_cases[index]);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("fails = %0d", fails);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("miss watchdog: the bench did not finish");
    $finish;
  end

endmodule
