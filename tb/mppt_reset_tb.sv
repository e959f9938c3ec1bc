// Reset test of the search logic
`timescale 1ns / 1ps

module mppt_reset_tb;
  localparam real PERIOD = 16666.7;
  localparam int FRAME = 1024;

  logic clk = 0, run, cmp = 0, ov = 0, test = 0, tsense = 0;
  logic [1:0] msel = 2'b10;
  wire [3:1] ser;
  wire sns, rst_int, tst, stop, sleep;
  int unknown = 0;
  int samples = 0;
  bit watching = 0;
  string phase = "power-up";

  // the RTL or the routed netlist, whichever is compiled with this testbench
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

  // count every output bit that is X or Z, printing the first few
  task automatic check(input string when);
    logic [7:0] outputs;
    outputs = {ser, sns, rst_int, tst, stop, sleep};
    samples++;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown++;
        if (unknown <= 20) $display("unknown output bit %0d %s, %s at %0.3f us", bit_index, when, phase,
                                    $realtime / 1000);
      end
  endtask

  // sample at each clock edge and a quarter cycle after it
  always @(posedge clk or negedge clk)
    if (watching) begin
      check("at a clock edge");
      #(PERIOD / 4) check("between clock edges");
    end

  // catch an unknown output between the samples too
  always @(ser, sns, rst_int, tst, stop, sleep)
    if (watching) check("on an output change");

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    // RUN settles low just after power-up, as the detector's output does, and that falling edge
    // clears the reset synchroniser before the first clock edge
    $display("RUN low from power-up");
    #1 run = 0;
    #(0.3 * PERIOD);
    watching = 1;
    check("before the first clock edge");
    cycles(3);

    // release between clock edges; the comparator never trips, so the search ends with STOP
    phase = "first frame";
    $display("RUN released, one frame with a search that never trips");
    run = 1;
    cycles(FRAME);
    $display("M %b, stop %b, sleep %b at the end of the frame", ser, stop, sleep);

    // enter test mode in the next search, steer the copy to the pad, then leave
    phase = "test mode";
    $display("TEST raised in the search, then TSENSE, then both lowered");
    cycles(20);
    test = 1;
    cycles(8);
    tsense = 1;
    msel = 2'b01;
    cycles(8);
    tsense = 0;
    test = 0;

    // the search that follows test mode, into its hold
    phase = "after test mode";
    $display("search after test mode, with OV high in its first trial");
    cycles(5);
    ov = 1;
    cycles(10);
    ov = 0;
    cycles(235);

    // RUN low again
    phase = "RUN low";
    $display("RUN lowered");
    run = 0;
    cycles(3);

    $display("%0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
