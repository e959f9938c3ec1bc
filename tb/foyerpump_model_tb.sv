// Search logic around the model
`timescale 1ns / 1ps

module foyerpump_model_tb;
  localparam real PERIOD = 16666.7;
  localparam int FRAME = 1024;
  localparam int SEARCH_MAX = 192;
  localparam int SETTLE_CYCLES = 48;
  localparam int AVERAGE_CYCLES = 64;
  localparam real SHORTFALL = 0.15;
  localparam real VOC_NO_TRIP = 0.3;
  localparam int TIMEOUT_CYCLES = 60000;
  localparam int PRINTED_UNKNOWN = 20;

  logic clk = 0, run = 0, test = 0, tsense = 0;
  logic [1:0] msel = 2'd0;
  real voc = 1.2;
  logic [3:1] ser;
  logic sns, rst_int, tst, stop, cmp;
  real vin, iout, ipad;

  foyerpump_model dut (.*);

  // directed cases on a second copy of the logic, with a stimulus comparator
  mppt_directed directed ();

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int unknown_cycles = 0;
  int cycle = 0;
  string where = "power-up";
  real fixed_current[4];

  always @(posedge clk) cycle++;

  `include "stages.svh"

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  function automatic string trip_text(input int trip_cycle);
    if (trip_cycle > 0) return $sformatf(" %0d", trip_cycle);
    return " -";
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s (cycle %0d)", where, what, cycle);
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) fail($sformatf("%s is %b, expected %b", what, got, want));
  endtask

  task automatic expect_int(input string what, input int got, input int want);
    checks++;
    if (got != want) fail($sformatf("%s is %0d, expected %0d", what, got, want));
  endtask

  // step to the next falling edge, where every output has settled
  task automatic tick(input int count = 1);
    repeat (count) @(negedge clk);
  endtask

  // count every cycle with an unknown output of the model or of the logic
  always @(negedge clk) begin
    string which;
    which = "";
    if ($isunknown(ser)) which = {which, " ser"};
    if ($isunknown(sns)) which = {which, " sns"};
    if ($isunknown(rst_int)) which = {which, " rst_int"};
    if ($isunknown(tst)) which = {which, " tst"};
    if ($isunknown(stop)) which = {which, " stop"};
    if ($isunknown(cmp)) which = {which, " cmp"};
    if (is_nan(vin)) which = {which, " vin"};
    if (is_nan(iout)) which = {which, " iout"};
    if (is_nan(ipad)) which = {which, " ipad"};
    if (which != "") begin
      failures++;
      unknown_cycles++;
      if (unknown_cycles <= PRINTED_UNKNOWN)
        $display("FAIL %s: unknown output%s (cycle %0d)", where, which, cycle);
    end
  end

  // check the reset values while RUN is low
  task automatic expect_reset_values();
    expect_int("M in reset", stages(ser), 2);
    expect_bit("sns in reset", sns, 1'b0);
    expect_bit("stop in reset", stop, 1'b0);
    expect_bit("tst in reset", tst, 1'b0);
    expect_bit("rst_int in reset", rst_int, 1'b1);
  endtask

  // pull RUN low for a few cycles, release it and wait for the first search
  task automatic reset_and_release();
    int waited;
    run = 0;
    #1 expect_reset_values();
    repeat (4) begin
      tick();
      expect_reset_values();
    end
    run = 1;
    waited = 0;
    while (sns !== 1'b1 && waited < 8) begin
      tick();
      waited++;
    end
    checks++;
    if (sns !== 1'b1) fail("no search within 8 cycles of the release");
    else $display("%s: reset values held, first search %0d cycles after the release", where, waited);
  endtask

  // follow a frame from its first search cycle to the next search start
  int trial_trip[4];  // cycles from the release to each trial's trip, 0 for none

  task automatic follow_frame(output int settled, output bit stopped, output real hold_current,
                              output bit tripped);
    int search_cycles, frame_cycles, held_cycles, averaged, released, trip_cycle, trial;
    logic [3:1] held_ser;
    string trips;
    real total;

    // search: stop is low, the copy stays off the pad
    search_cycles = 0;
    frame_cycles = 0;
    tripped = 0;
    released = 0;
    trip_cycle = 0;
    trial = 0;
    trial_trip = '{0, 0, 0, 0};
    trips = "";
    while (sns === 1'b1 && search_cycles <= SEARCH_MAX) begin
      if (stop !== 1'b0) fail("stop high during the search");
      if (tst !== 1'b0) fail("tst high during the search");
      if (ipad != 0.0) fail("pad current during the search");
      if (cmp === 1'b1) tripped = 1;

      // note when each trial's comparator trips
      if (rst_int === 1'b0) begin
        released++;
        if (cmp === 1'b1 && trip_cycle == 0) trip_cycle = released;
      end else if (released > 0) begin
        trips = {trips, trip_text(trip_cycle)};
        if (trial < 4) trial_trip[trial] = trip_cycle;
        trial++;
        released = 0;
        trip_cycle = 0;
      end

      tick();
      search_cycles++;
      frame_cycles++;
    end
    if (released > 0) begin
      trips = {trips, trip_text(trip_cycle)};
      if (trial < 4) trial_trip[trial] = trip_cycle;
      trial++;
    end
    expect_int("trials in the search", trial, 4);
    checks++;
    if (search_cycles > SEARCH_MAX) fail($sformatf("search longer than %0d cycles", SEARCH_MAX));

    // hold: M and stop stay put until the next search
    held_ser = ser;
    settled = stages(ser);
    stopped = stop;
    held_cycles = 0;
    averaged = 0;
    total = 0.0;
    while (sns !== 1'b1 && frame_cycles < FRAME + 8) begin
      if (ser !== held_ser) fail($sformatf("ser moved from %b to %b during the hold", held_ser, ser));
      if (stop !== stopped) fail("stop moved during the hold");
      if (tst !== 1'b0) fail("tst high during the hold");
      if (ipad != 0.0) fail("pad current during the hold");
      if (held_cycles >= SETTLE_CYCLES) begin
        total += iout;
        averaged++;
      end
      tick();
      held_cycles++;
      frame_cycles++;
    end
    hold_current = averaged > 0 ? total / averaged : 0.0;
    expect_int("cycles between search starts", frame_cycles, FRAME);
    $display("%s: trials of M 1 to 4 trip after%s cycles", where, trips);
    if (stopped) $display("%s: search of %0d cycles, M %0d held with stop", where, search_cycles, settled);
    else
      $display("%s: search of %0d cycles, M %0d held, %.3f uA in the hold", where, search_cycles, settled,
               hold_current * 1e6);
  endtask

  // force each M in test mode and average the output over whole cycles
  task automatic sweep_fixed();
    test = 1;
    tsense = 0;
    for (int m = 1; m <= 4; m++) begin
      real total;
      msel = 2'(m - 1);
      tick(SETTLE_CYCLES);
      total = 0.0;
      for (int sample = 0; sample < AVERAGE_CYCLES; sample++) begin
        if (stages(ser) != m) fail($sformatf("test mode gives M %0d for MSEL %0d", stages(ser), m - 1));
        if (tst !== 1'b0) fail("tst high with tsense low");
        if (sns !== 1'b0) fail("sns high with tsense low");
        if (stop !== 1'b0) fail("stop high in test mode");
        if (rst_int !== 1'b1) fail("integrator released in test mode");
        if (ipad != 0.0) fail("pad current with tsense low");
        total += iout;
        tick();
      end
      checks++;
      fixed_current[m-1] = total / AVERAGE_CYCLES;

      // route the copy to the pad, three edges through the synchroniser and the output register
      tsense = 1;
      tick(5);
      expect_int($sformatf("M with tsense high, MSEL %0d", m - 1), stages(ser), m);
      expect_bit("tst with tsense high", tst, 1'b1);
      expect_bit("sns with tsense high", sns, 1'b1);
      checks++;
      if (!(ipad > 0.0)) fail($sformatf("no pad current with tsense high at M %0d", m));
      tsense = 0;
      tick(3);
      expect_bit("tst after tsense falls", tst, 1'b0);
      tick(1);
      checks++;
      if (ipad != 0.0) fail("pad current after tsense falls");
    end
    test = 0;
    $display("%s: fixed M 1 to 4 give %.3f, %.3f, %.3f, %.3f uA", where, fixed_current[0] * 1e6,
             fixed_current[1] * 1e6, fixed_current[2] * 1e6, fixed_current[3] * 1e6);
  endtask

  // Check the M that the search kept against the trips that the testbench saw. The testbench
  // samples CMP half a cycle away from the logic, so a trip may read one count apart: the
  // exact M is checked only where the soonest trip leads every other by more than a count.
  task automatic judge_search(input int settled);
    int soonest, leader, close;
    soonest = 0;
    leader = 0;
    for (int m = 1; m <= 4; m++)
      if (trial_trip[m-1] > 0 && (soonest == 0 || trial_trip[m-1] < soonest)) begin
        soonest = trial_trip[m-1];
        leader = m;
      end
    checks++;
    if (leader == 0) begin
      fail("no trial tripped");
      return;
    end
    close = 0;
    for (int m = 1; m <= 4; m++) if (trial_trip[m-1] > 0 && trial_trip[m-1] <= soonest + 1) close++;
    if (close == 1) begin
      if (settled != leader) fail($sformatf("settled M %0d, but M %0d trips more than a count sooner", settled, leader));
      else $display("%s: settled M %0d trips more than a count ahead of the rest", where, settled);
    end else if (trial_trip[settled-1] == 0 || trial_trip[settled-1] > soonest + 1)
      fail($sformatf("settled M %0d is not within a count of the soonest trip (M %0d)", settled, leader));
    else $display("%s: settled M %0d is within a count of the soonest trip", where, settled);
  endtask

  // compare the settled M with the best fixed M
  task automatic judge_tracking(input int settled, input real hold_current);
    int best;
    best = 1;
    for (int m = 2; m <= 4; m++) if (fixed_current[m-1] > fixed_current[best-1]) best = m;
    checks++;
    if (settled == best)
      $display("%s: settled M %0d is the best fixed M", where, settled);
    else if (hold_current >= (1.0 - SHORTFALL) * fixed_current[best-1])
      $display("%s: settled M %0d delivers %.1f %% of the best fixed M %0d", where, settled,
               100.0 * hold_current / fixed_current[best-1], best);
    else
      fail($sformatf("settled M %0d delivers %.3f uA, below %.0f %% of the best fixed M %0d (%.3f uA)",
                     settled, hold_current * 1e6, 100.0 * (1.0 - SHORTFALL), best,
                     fixed_current[best-1] * 1e6));
  endtask

  // dump the logic alone over one frame, from the falling edge before a search starts
  task automatic dump_frame(input string path);
    where = $sformatf("VCD at Voc %.2f V", voc);
    reset_and_release();
    tick(FRAME - 1);
    $display("%s: dumping the logic for %0d cycles into %s", where, FRAME, path);
    $dumpfile(path);
    $dumpvars(0, dut.search);
    tick(FRAME);
    $dumpflush;
  endtask

  string params_path, vcd_path;
  real voc_points[6] = '{1.0, 1.1, 1.2, 1.5, 1.8, 2.0};
  initial begin
    int settled, kept;
    bit stopped, tripped;
    real hold_current;
    int fd;

    // refuse to run without the model's parameters
    if (!$value$plusargs("model_params=%s", params_path))
      $fatal(1, "no +model_params=PATH given");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "cannot read the model parameters %s", params_path);
    $fclose(fd);
    $display("model parameters from %s", params_path);

    // directed cases first
    directed.run_cases();
    failures += directed.failures;
    checks += directed.checks;

    // hold RUN low from power-up
    where = "power-up";
    tick(2);
    expect_reset_values();

    // search, hold and fixed M at each Voc
    foreach (voc_points[point]) begin
      voc = voc_points[point];
      where = $sformatf("Voc %.2f V", voc);
      reset_and_release();
      follow_frame(settled, stopped, hold_current, tripped);
      expect_bit("stop after the first search", stopped, 1'b0);
      follow_frame(settled, stopped, hold_current, tripped);
      expect_bit("stop after the second search", stopped, 1'b0);
      judge_search(settled);
      sweep_fixed();
      judge_tracking(settled, hold_current);
    end

    // a search with no trip raises stop and keeps M
    voc = 2.0;
    where = $sformatf("Voc %.2f V", voc);
    reset_and_release();
    follow_frame(kept, stopped, hold_current, tripped);
    voc = VOC_NO_TRIP;
    where = $sformatf("Voc %.2f V, no trip", voc);
    follow_frame(settled, stopped, hold_current, tripped);
    expect_bit("comparator trip", tripped, 1'b0);
    expect_bit("stop after a search with no trip", stopped, 1'b1);
    expect_int("M after a search with no trip", settled, kept);

    // the next search that trips clears stop
    voc = 2.0;
    where = $sformatf("Voc %.2f V after no trip", voc);
    follow_frame(settled, stopped, hold_current, tripped);
    expect_bit("stop after a search that trips", stopped, 1'b0);

    // RUN low clears stop at once, in the hold after a search with no trip
    voc = VOC_NO_TRIP;
    where = $sformatf("Voc %.2f V, reset with stop high", voc);
    tick(SEARCH_MAX + 100);
    expect_bit("stop before the reset", stop, 1'b1);
    reset_and_release();

    // dump one frame for the power report
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      voc = 1.2;
      dump_frame(vcd_path);
    end

    // report
    if (unknown_cycles > PRINTED_UNKNOWN)
      $display("%0d more cycles with unknown outputs not printed", unknown_cycles - PRINTED_UNKNOWN);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #(TIMEOUT_CYCLES * PERIOD);
    $display("FAIL time-out after %0d cycles", TIMEOUT_CYCLES);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
