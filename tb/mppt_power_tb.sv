// Switching activity of the routed logic
`timescale 1ns / 1ps

module mppt_power_tb;
  localparam real PERIOD = 16666.7;
  localparam int FRAME = 1024;

  logic clk = 0, run = 0, cmp = 0, ov = 0, test = 0, tsense = 0;
  logic [1:0] msel = 2'b00;
  wire [3:1] ser;
  wire sns, rst_int, tst, stop, sleep;

  // Cycles from the integrator's release to the comparator's trip, for M = 1 to 4. M = 3 trips
  // soonest, so that the check below tells a working search from one stuck at the reset M = 2.
  int trip_after[4] = '{9, 8, 6, 10};

  mppt dut (
      .clk(clk),
      .run(run),
      .cmp(cmp),
      .ov(ov),
      .test(test),
      .tsense(tsense),
      .msel(msel),
      .ser(ser),
      .sns(sns),
      .rst_int(rst_int),
      .tst(tst),
      .stop(stop),
      .sleep(sleep)
  );

  always #(PERIOD / 2) clk = ~clk;

  `include "stages.svh"

  // trip the comparator a set number of cycles after the release, well clear of the clock edge
  int elapsed = 0;
  always @(posedge clk)
    if (rst_int !== 1'b0) begin
      elapsed <= 0;
      cmp <= #100 0;
    end else begin
      elapsed <= elapsed + 1;
      if (stages(ser) > 0 && elapsed + 1 >= trip_after[stages(ser) - 1]) cmp <= #100 1;
    end

  string vcd;
  int searched = 0;
  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "mppt_search.vcd";

    // hold RUN low for a few cycles, then release it between clock edges
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    $display("RUN released at %0.1f us, dumping %0d cycles to %s", $realtime / 1000, FRAME, vcd);
    $dumpfile(vcd);
    $dumpvars(0, dut);
    run = 1;

    // one search and its hold
    repeat (FRAME) begin
      @(posedge clk);
      #1;
      if (sns === 1'b1) searched++;
    end
    #(PERIOD / 4);
    $dumpflush;
    $display("search cycles = %0d", searched);
    $display("held M = %0d, stop = %b, sleep = %b", stages(ser), stop, sleep);
    if (stages(ser) != 3 || stop !== 1'b0 || sleep !== 1'b0 || searched < 60 || searched > 192)
      $fatal(1, "the routed netlist did not keep M = 3 after a search");
    $finish;
  end
endmodule
