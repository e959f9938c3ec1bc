// Directed search test
`timescale 1ns / 1ps

module mppt_search_tb;
  localparam real PERIOD = 16666.7;

  logic clk = 0, run = 0, cmp = 0, test = 0, tsense = 0;
  logic [1:0] msel = 0;
  logic [3:1] ser;
  logic sns, rst_int, tst, stop;
  int failures = 0;
  int checks = 0;

  // cycles from the release to the comparator's trip, for M = 1 to 4 (0: no trip);
  // the logic sees a trip three edges later, through its synchroniser
  int trip_after[4];

  mppt dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // trip the comparator a set number of cycles after the integrator's release
  int elapsed;
  always @(posedge clk) begin
    if (rst_int) begin
      elapsed <= 0;
      cmp <= 0;
    end else begin
      elapsed <= elapsed + 1;
      if (trip_after[stages(ser) - 1] != 0 && elapsed + 1 >= trip_after[stages(ser) - 1]) cmp <= #100 1;
    end
  end

  `include "stages.svh"

  task automatic expect_equal(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end else $display("ok   %s = %0d", what, got);
  endtask

  // run one frame's search and return the cycles it took
  task automatic search(input int m1, m2, m3, m4, output int cycles);
    trip_after[0] = m1;
    trip_after[1] = m2;
    trip_after[2] = m3;
    trip_after[3] = m4;
    cycles = 0;
    wait (sns === 1'b1);
    while (sns === 1'b1) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  int cycles;
  int search_cycles;
  initial begin
    $display("reset values");
    #(3 * PERIOD);
    expect_equal("reset M", stages(ser), 2);
    expect_equal("reset sns", sns, 0);
    expect_equal("reset rst_int", rst_int, 1);
    expect_equal("reset tst", tst, 0);
    expect_equal("reset stop", stop, 0);

    $display("Voc 2.0 V: M = 1 trips soonest");
    run = 1;
    search(7, 9, 12, 15, cycles);
    expect_equal("held M", stages(ser), 1);
    expect_equal("stop", stop, 0);
    expect_equal("search within 192 cycles", cycles <= 192, 1);

    $display("Voc 1.2 V: M = 2 trips soonest");
    search(25, 21, 23, 27, cycles);
    expect_equal("held M", stages(ser), 2);

    $display("tie between M = 3 and M = 4 keeps M = 3");
    search(30, 0, 20, 20, cycles);
    expect_equal("held M", stages(ser), 3);

    $display("trip at the cap's last cycle still counts");
    search(0, 0, 0, 29, cycles);
    expect_equal("held M", stages(ser), 4);
    expect_equal("stop", stop, 0);

    $display("a trip one cycle past the cap is no trip: stop and keep M");
    search(0, 0, 0, 30, cycles);
    expect_equal("held M", stages(ser), 4);
    expect_equal("stop", stop, 1);
    expect_equal("search of 192 cycles", cycles, 192);

    $display("the next search runs the pump again");
    trip_after[0] = 8;
    wait (sns === 1'b1);
    #1;
    expect_equal("stop during search", stop, 0);
    search(8, 10, 12, 14, search_cycles);
    expect_equal("held M", stages(ser), 1);

    $display("frame of 1024 cycles");
    cycles = 0;
    while (sns !== 1'b1) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    expect_equal("search and hold", cycles + search_cycles, 1024);

    $display("test mode forces M and keeps the integrator in reset");
    test = 1;
    msel = 2'd2;
    repeat (3) @(posedge clk);
    #1;
    expect_equal("forced M", stages(ser), 3);
    expect_equal("rst_int", rst_int, 1);
    expect_equal("sns with tsense low", sns, 0);
    tsense = 1;
    repeat (3) @(posedge clk);
    #1;
    expect_equal("sns with tsense high", sns, 1);
    expect_equal("tst with tsense high", tst, 1);
    msel = 2'd0;
    repeat (3) @(posedge clk);
    #1;
    expect_equal("forced M", stages(ser), 1);
    test = 0;
    tsense = 0;

    $display("leaving test mode starts a search");
    search(20, 12, 15, 18, cycles);
    expect_equal("held M", stages(ser), 2);

    $display("RUN low returns to the reset values");
    run = 0;
    #1;
    expect_equal("reset M", stages(ser), 2);
    expect_equal("reset sns", sns, 0);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20000 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
