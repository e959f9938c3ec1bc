// Directed cases of the search logic
`timescale 1ns / 1ps

module mppt_directed;
  localparam real PERIOD = 16666.7;
  localparam int FRAME = 1024;
  localparam int SETTLE = 16;
  localparam int CAP = 32;
  localparam int SEARCH_MAX = 4 * (SETTLE + CAP);
  localparam int LATENCY = 3;  // edges from a test pin to the outputs
  localparam int NO_TRIP = 1000;
  localparam int HELD_HIGH = -1000;

  logic clk = 0, run = 0, cmp = 0, ov = 0, test = 0, tsense = 0;
  logic [1:0] msel = 2'd0;
  logic [3:1] ser;
  logic sns, rst_int, tst, stop, sleep;

  int failures = 0;
  int checks = 0;
  int last_cycles = 0;

  mppt dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  `include "stages.svh"

  // Comparator stimulus
  // For M = 1 to 4, the comparator rises 100 ns after clock edge trip_after, counted from the
  // integrator's release (edge 0, -1 for the settling edge before it), and falls on the first
  // edge of the next settling. NO_TRIP never rises, HELD_HIGH stays high whatever the reset
  // does. The logic sees a rise at trip_after 0 or later trip_after + 3 edges after the
  // release, so that is the trial's count, and the last that counts is CAP - 3.
  int trip_after[4];
  int tried[$];

  // OV stimulus: high from edge ov_from to edge ov_to of the trial of M = ov_stages, counted as
  // trip_after is, and high throughout while ov_held is set
  int ov_stages = 0, ov_from = 0, ov_to = 0;
  bit ov_held = 0;
  int settle_edges = 0, released_edges = 0;
  int m, position;
  bit placed;
  always @(posedge clk) begin
    m = stages(ser);
    placed = 1;
    if (sns === 1'b1 && rst_int === 1'b1) begin
      position = settle_edges - (SETTLE - 1);
      settle_edges++;
      released_edges = 0;
    end else if (sns === 1'b1 && rst_int === 1'b0) begin
      released_edges++;
      position = released_edges;
      settle_edges = 0;
    end else begin
      placed = 0;
      settle_edges = 0;
      released_edges = 0;
    end
    if (placed && position == 0) tried.push_back(m);

    ov <= #100 ov_held || (placed && ov_stages != 0 && m == ov_stages && position >= ov_from && position <= ov_to);

    if (m == 0) cmp <= #100 1'bx;
    else if (trip_after[m-1] == HELD_HIGH) cmp <= #100 1'b1;
    else cmp <= #100 (placed && trip_after[m-1] != NO_TRIP && position >= trip_after[m-1]);
  end

  task automatic expect_equal(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL directed: %s is %0d, expected %0d", what, got, want);
    end else $display("ok   directed: %s = %0d", what, got);
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL directed: %s is %b, expected %b", what, got, want);
    end else $display("ok   directed: %s = %b", what, got);
  endtask

  // step one clock edge, to 1 ns after it
  task automatic edge_step();
    @(posedge clk);
    #1;
  endtask

  // wait at most a number of edges for SNS to reach a level; return the edges waited
  task automatic wait_sns(input logic level, input int limit, output int waited);
    waited = 0;
    while (sns !== level && waited < limit) begin
      edge_step();
      waited++;
    end
    checks++;
    if (sns !== level) begin
      failures++;
      $display("FAIL directed: SNS not %b within %0d cycles", level, limit);
    end
  endtask

  // expected search length: each trial settles, then counts to its trip or to the cap
  function automatic int search_length(input int m1, m2, m3, m4);
    int trips[4] = '{m1, m2, m3, m4};
    search_length = 0;
    foreach (trips[i])
      search_length += SETTLE + ((trips[i] >= 0 && trips[i] + 3 <= CAP) ? trips[i] + 3 : CAP);
  endfunction

  // run the next search to its end and check the M held, STOP and the search's length
  task automatic search(input string name, input int m1, m2, m3, m4, input int want_m, input logic want_stop);
    int cycles, waited;
    $display("directed: %s", name);
    trip_after = '{m1, m2, m3, m4};
    tried.delete();
    wait_sns(1'b1, FRAME, waited);
    cycles = 0;
    while (sns === 1'b1 && cycles <= SEARCH_MAX) begin
      checks++;
      if (stop !== 1'b0 || tst !== 1'b0 || sleep !== 1'b0) begin
        failures++;
        $display("FAIL directed: STOP, SLEEP or TST high in the search");
      end
      edge_step();
      cycles++;
    end
    last_cycles = cycles;
    expect_equal("held M", stages(ser), want_m);
    expect_bit("stop", stop, want_stop);
    expect_bit("sleep", sleep, want_stop);
    expect_equal("search cycles", cycles, search_length(m1, m2, m3, m4));
    if (m1 != HELD_HIGH && m2 != HELD_HIGH && m3 != HELD_HIGH && m4 != HELD_HIGH)
      expect_equal("trials of M 1 to 4 in order", tried.size() == 4 && tried[0] == 1 && tried[1] == 2 &&
                   tried[2] == 3 && tried[3] == 4, 1);
  endtask

  // the same with OV high over part of one trial
  task automatic search_ov(input string name, input int m1, m2, m3, m4, input int stages, first, last,
                           input int want_m, input logic want_stop);
    ov_stages = stages;
    ov_from = first;
    ov_to = last;
    search(name, m1, m2, m3, m4, want_m, want_stop);
    ov_stages = 0;
  endtask

  // OV high over the hold, falling before the synchroniser can carry it into the next search
  task automatic ov_in_hold();
    int waited;
    $display("directed: OV high in the hold only");
    trip_after = '{NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP};
    #(PERIOD / 4);
    ov_held = 1;
    repeat (FRAME - SEARCH_MAX - 20) edge_step();
    expect_bit("sns in the hold", sns, 1'b0);
    ov_held = 0;
    search("OV in the hold only: no trip gives STOP and SLEEP, M = 3 kept", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 3,
           1'b1);
  endtask

  task automatic expect_reset_values();
    expect_equal("reset M", stages(ser), 2);
    expect_bit("reset sns", sns, 1'b0);
    expect_bit("reset rst_int", rst_int, 1'b1);
    expect_bit("reset tst", tst, 1'b0);
    expect_bit("reset stop", stop, 1'b0);
    expect_bit("reset sleep", sleep, 1'b0);
  endtask

  // outputs as one vector: ser, sns, rst_int, tst, stop, sleep
  function automatic logic [7:0] outputs();
    return {ser, sns, rst_int, tst, stop, sleep};
  endfunction

  function automatic logic [3:1] links_for(input int m);
    case (m)
      1: return 3'b000;
      2: return 3'b010;
      3: return 3'b101;
      4: return 3'b111;
      default: return 3'bxxx;
    endcase
  endfunction

  function automatic logic [7:0] test_outputs(input int m, input logic sensing);
    return {links_for(m), sensing, 1'b1, sensing, 1'b0, 1'b0};
  endfunction

  localparam logic [7:0] SEARCH_START = {3'b000, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0};

  // A test pin reaches the outputs on exactly the LATENCY-th edge after it changes, through its
  // two-flop synchroniser and the output register.
  task automatic expect_after_latency(input string what, input logic [7:0] want);
    logic [7:0] earlier;
    earlier = outputs();
    repeat (LATENCY - 1) edge_step();
    checks++;
    if (outputs() !== earlier) begin
      failures++;
      $display("FAIL directed: %s: outputs moved from %b to %b before edge %0d", what, earlier, outputs(), LATENCY);
    end
    edge_step();
    checks++;
    if (outputs() !== want) begin
      failures++;
      $display("FAIL directed: %s: outputs %b on edge %0d, expected %b", what, outputs(), LATENCY, want);
    end else $display("ok   directed: %s on edge %0d", what, LATENCY);
  endtask

  int waited;

  task automatic run_cases();
    $display("directed: reset values with RUN low");
    trip_after = '{NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP};
    repeat (3) edge_step();
    expect_reset_values();
    run = 1;

    // the reset M is kept by a first search with no trip
    search("no trip in the first search after reset: STOP, M = 2 kept", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 2, 1'b1);

    // ranking
    search("M = 1 trips soonest", 7, 9, 12, 15, 1, 1'b0);
    search("M = 2 trips soonest", 25, 21, 23, 27, 2, 1'b0);
    search("tie between M = 3 and M = 4 keeps M = 3", 27, NO_TRIP, 20, 20, 3, 1'b0);
    search("tie between M = 1 and M = 2 keeps M = 1", 11, 11, 14, 16, 1, 1'b0);
    search("M = 4 one count ahead of M = 3", 20, 19, 13, 12, 4, 1'b0);

    // the cap
    search("only M = 4 trips, at the cap's last count", NO_TRIP, NO_TRIP, NO_TRIP, CAP - 3, 4, 1'b0);
    search("M = 2 trips at the cap's last count, M = 1 one count past it", CAP - 2, CAP - 3, NO_TRIP, NO_TRIP, 2,
           1'b0);
    search("one count past the cap is no trip: STOP, M kept", NO_TRIP, NO_TRIP, NO_TRIP, CAP - 2, 2, 1'b1);
    search("the next search that trips clears STOP", 8, 10, 12, 14, 1, 1'b0);

    // a comparator that is high at the release never trips
    search("comparator held high: STOP, M kept", HELD_HIGH, HELD_HIGH, HELD_HIGH, HELD_HIGH, 1, 1'b1);
    search("comparator held high at M = 1 only", HELD_HIGH, 20, 18, 22, 3, 1'b0);
    search("comparator of M = 1 rising before the release edge", -1, 20, 18, 22, 3, 1'b0);
    search("earliest trip, at M = 2 just after the release edge", 1, 0, 5, 5, 2, 1'b0);

    // OV in a search
    search("OV nowhere: no trip gives STOP and SLEEP", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 2, 1'b1);
    search_ov("OV in the count of M = 3 after STOP: neither STOP nor SLEEP, M kept", NO_TRIP, NO_TRIP, NO_TRIP,
              NO_TRIP, 3, 10, 13, 2, 1'b0);
    search("the next search without OV sleeps again", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 2, 1'b1);
    search("a search that trips clears STOP and SLEEP", 12, 9, 14, 16, 2, 1'b0);
    search_ov("OV for one edge in the first settling cycle", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 1, -15, -15, 2,
              1'b0);
    search_ov("OV for one edge in the last settling cycle of M = 4", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 4, 0, 0,
              2, 1'b0);
    search_ov("OV after count CAP - 3 of M = 4, the last that reaches the search", NO_TRIP, NO_TRIP, NO_TRIP,
              NO_TRIP, 4, CAP - 3, CAP - 3, 2, 1'b0);
    search_ov("OV after count CAP - 2 of M = 4 comes too late", NO_TRIP, NO_TRIP, NO_TRIP, NO_TRIP, 4, CAP - 2,
              CAP - 2, 2, 1'b1);
    search_ov("OV in the count of M = 2 of a search that trips", 15, 12, 9, 20, 2, 5, 8, 3, 1'b0);
    ov_in_hold();

    // one frame from search start to search start
    $display("directed: frame of %0d cycles", FRAME);
    trip_after = '{8, 10, 12, 14};
    wait_sns(1'b1, FRAME, waited);
    expect_equal("last search and its hold", last_cycles + waited, FRAME);
    search("search a frame after the last", 8, 10, 12, 14, 1, 1'b0);

    // test mode raised in the hold, each pin change a quarter cycle after an edge
    $display("directed: TEST raised in the hold");
    repeat (100) edge_step();
    #(PERIOD / 4);
    msel = 2'd2;
    test = 1;
    expect_after_latency("TEST raised in the hold", test_outputs(3, 1'b0));
    #(PERIOD / 4);
    tsense = 1;
    expect_after_latency("TSENSE raised", test_outputs(3, 1'b1));
    #(PERIOD / 4);
    msel = 2'd3;
    expect_after_latency("MSEL to 3", test_outputs(4, 1'b1));
    #(PERIOD / 4);
    msel = 2'd1;
    expect_after_latency("MSEL to 1", test_outputs(2, 1'b1));
    #(PERIOD / 4);
    tsense = 0;
    expect_after_latency("TSENSE lowered", test_outputs(2, 1'b0));
    trip_after = '{20, 12, 15, 18};
    #(PERIOD / 4);
    test = 0;
    expect_after_latency("TEST lowered, a search starts", SEARCH_START);
    search("search after test mode in the hold", 20, 12, 15, 18, 2, 1'b0);
    wait_sns(1'b1, FRAME, waited);
    expect_equal("first frame after test mode", last_cycles + waited, FRAME);

    // test mode raised in the middle of a trial's count, with TSENSE still high as it falls
    $display("directed: TEST raised in a count");
    trip_after = '{20, 12, 15, 18};
    repeat (SETTLE + 8) edge_step();
    expect_bit("integrator released before TEST", rst_int, 1'b0);
    #(PERIOD / 4);
    msel = 2'd2;
    test = 1;
    tsense = 1;
    expect_after_latency("TEST raised in a count", test_outputs(3, 1'b1));
    repeat (5) edge_step();
    #(PERIOD / 4);
    test = 0;
    tsense = 0;
    expect_after_latency("TEST lowered, a search starts", SEARCH_START);
    search("search after test mode in a count", 10, 12, 15, 18, 1, 1'b0);

    // TSENSE without TEST changes nothing
    $display("directed: TSENSE raised without TEST");
    #(PERIOD / 4);
    tsense = 1;
    search("search with TSENSE high and TEST low", 9, 11, 14, 16, 1, 1'b0);
    repeat (50) edge_step();
    expect_bit("sns in the hold with TSENSE alone", sns, 1'b0);
    expect_bit("tst in the hold with TSENSE alone", tst, 1'b0);
    tsense = 0;

    // RUN low forces the reset values at once
    $display("directed: RUN lowered in a search");
    trip_after = '{20, 12, 15, 18};
    wait_sns(1'b1, FRAME, waited);
    repeat (5) edge_step();
    run = 0;
    #1;
    expect_reset_values();
    $display("directed: %0d checks, %0d failed", checks, failures);
  endtask
endmodule
