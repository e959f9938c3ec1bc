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
  localparam real VOC_ABOVE_WAKE = 1.3;
  localparam real VOC_BELOW_WAKE = 1.0;
  localparam int PERIODIC_WAKE = 65536;
  localparam int TIMEOUT_CYCLES = 200000;
  localparam int PRINTED_UNKNOWN = 20;

  logic clk = 0, run = 0, ov = 0, test = 0, tsense = 0;
  logic [1:0] msel = 2'd0;
  real voc = 1.2;
  logic [3:1] ser;
  logic sns, rst_int, tst, stop, sleep, slp, cmp;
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
    if ($isunknown(sleep)) which = {which, " sleep"};
    if ($isunknown(slp)) which = {which, " slp"};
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
    expect_bit("sleep in reset", sleep, 1'b0);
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
      if (sleep !== 1'b0) fail("sleep high during the search");
      if (slp !== 1'b0) fail("asleep during the search");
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
      if (slp !== 1'b0) fail("asleep during the hold");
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

  // SLEEP and STOP must rise on the same edge; the latch takes both down a nanosecond later
  int sleep_rises = 0, slp_rises = 0, clock_while_asleep = 0;
  int slp_rise_cycle = 0, slp_fall_cycle = 0;
  always @(posedge sleep) begin
    #0.5;
    sleep_rises++;
    checks++;
    if (stop !== 1'b1) fail("SLEEP rose without STOP");
  end
  always @(posedge stop) begin
    #0.5;
    checks++;
    if (sleep !== 1'b1) fail("STOP rose without SLEEP");
  end
  always @(posedge slp) begin
    slp_rises++;
    slp_rise_cycle = cycle;
  end
  always @(negedge slp) begin
    #0.5;
    slp_fall_cycle = cycle;
  end
  always @(posedge dut.logic_clock) if (slp === 1'b1) clock_while_asleep++;

  // wait at most a number of cycles for SNS to reach a level
  task automatic wait_sns(input logic level, input int limit, output int waited);
    waited = 0;
    while (sns !== level && waited < limit) begin
      tick();
      waited++;
    end
    checks++;
    if (sns !== level) fail($sformatf("SNS not %b within %0d cycles", level, limit));
  endtask

  // run the next search, which must find no trip and put the part to sleep
  task automatic enter_sleep();
    int waited, rises, wakes;
    rises = sleep_rises;
    wait_sns(1'b1, FRAME + 8, waited);
    wait_sns(1'b0, SEARCH_MAX + 2, waited);
    tick();
    expect_bit("asleep after a search with no trip", slp, 1'b1);
    expect_int("SLEEP rises at the entry", sleep_rises - rises, 1);
    expect_reset_values();

    // asleep: pump halted, VIN at Voc, sleep current
    wakes = dut.wakes;
    tick(2);
    checks++;
    if (iout != 0.0) fail($sformatf("output current %.3g A asleep", iout));
    checks++;
    if (dut.control_current < 0.999999 * dut.i_sleep || dut.control_current > 1.000001 * dut.i_sleep)
      fail($sformatf("controller current %.3g A asleep, expected %.3g A", dut.control_current, dut.i_sleep));
    checks++;
    if (vin < voc - 0.01 || vin > voc + 0.01) fail($sformatf("VIN %.3f V asleep at Voc %.3f V", vin, voc));
    expect_int("wakes in the first cycles asleep", dut.wakes, wakes);
    $display("%s: asleep after a search with no trip, VIN %.3f V, %.1f nA", where, vin, dut.control_current * 1e9);
  endtask

  // after a wake the logic stays in reset for the READY delay, then searches from M = 2
  task automatic expect_release_after_wake(input int delay);
    int waited;
    waited = 0;
    while (sns !== 1'b1 && waited < delay + 8) begin
      if (waited < delay - 1) expect_reset_values();
      tick();
      waited++;
    end
    checks++;
    if (sns !== 1'b1 || waited < delay) fail($sformatf("search started %0d cycles after the wake, READY delay %0d", waited, delay));
    else $display("%s: search %0d cycles after the wake", where, waited);
  endtask

  // run the sleep cases on the model
  task automatic sleep_cases();
    int settled, kept, waited, rises, delay, asleep_rises;
    bit stopped, tripped;
    real hold_current;

    delay = dut.wake_delay_cycles;
    checks++;
    if (!(VOC_BELOW_WAKE < dut.v_wake && dut.v_wake < VOC_ABOVE_WAKE))
      fail($sformatf("v_wake %.3f V lies outside the cases' %.2f to %.2f V", dut.v_wake, VOC_BELOW_WAKE, VOC_ABOVE_WAKE));

    // entry after a search with no trip
    voc = 2.0;
    where = $sformatf("Voc %.2f V", voc);
    reset_and_release();
    follow_frame(kept, stopped, hold_current, tripped);
    voc = VOC_NO_TRIP;
    where = $sformatf("Voc %.2f V, entry", voc);
    enter_sleep();

    // asleep below V_wake: no wake, logic clock stopped
    tick(1000);
    expect_bit("still asleep after 1000 cycles", slp, 1'b1);
    expect_int("logic clock edges asleep", clock_while_asleep, 0);
    expect_reset_values();

    // wake by VIN, then a search that trips and holds
    voc = VOC_ABOVE_WAKE;
    where = $sformatf("Voc %.2f V, wake by VIN", voc);
    waited = 0;
    while (slp === 1'b1 && waited < 3) begin
      tick();
      waited++;
    end
    expect_bit("asleep after Voc rose above V_wake", slp, 1'b0);
    expect_int("wake cause", dut.wake_cause, dut.WAKE_VIN);
    expect_release_after_wake(delay);
    follow_frame(settled, stopped, hold_current, tripped);
    expect_bit("stop after the woken search", stopped, 1'b0);

    // periodic wake below V_wake, into a search that trips
    voc = VOC_NO_TRIP;
    where = $sformatf("Voc %.2f V, periodic wake", voc);
    enter_sleep();
    voc = VOC_BELOW_WAKE;
    waited = 0;
    while (slp === 1'b1 && waited < PERIODIC_WAKE + 8) begin
      tick();
      waited++;
    end
    expect_bit("asleep after the divider's period", slp, 1'b0);
    expect_int("cycles asleep before the periodic wake", slp_fall_cycle - slp_rise_cycle, PERIODIC_WAKE);
    expect_int("wake cause", dut.wake_cause, dut.WAKE_PERIODIC);
    where = $sformatf("Voc %.2f V, periodic wake", voc);
    expect_release_after_wake(delay);
    follow_frame(settled, stopped, hold_current, tripped);
    expect_bit("stop after the periodic wake's search", stopped, 1'b0);

    // EN low clears the latch, and RUN alone then times the release
    voc = VOC_NO_TRIP;
    where = $sformatf("Voc %.2f V, EN clearing", voc);
    enter_sleep();
    run = 0;
    #1;
    expect_bit("asleep with EN low", slp, 1'b0);
    expect_int("wake cause", dut.wake_cause, dut.WAKE_EN);
    reset_and_release();
    enter_sleep();

    // TEST raised while asleep: the part wakes and enters test mode at the forced M
    where = $sformatf("Voc %.2f V, TEST while asleep", voc);
    #(PERIOD / 4);
    msel = 2'd2;
    test = 1;
    #1;
    expect_bit("asleep with TEST high", slp, 1'b0);
    expect_int("wake cause", dut.wake_cause, dut.WAKE_TEST);
    waited = 0;
    while (stages(ser) != 3 && waited < delay + 8) begin
      if (waited < delay - 1) expect_reset_values();
      tick();
      waited++;
    end
    expect_int("M forced after the wake", stages(ser), 3);
    $display("%s: test mode at M 3 %0d cycles after the wake", where, waited);

    // TEST holds the part awake below the window
    asleep_rises = slp_rises;
    repeat (2000) begin
      tick();
      if (stages(ser) != 3 || stop !== 1'b0 || sleep !== 1'b0 || rst_int !== 1'b1) fail("test mode left below the window");
    end
    expect_int("sleep entries in test mode", slp_rises - asleep_rises, 0);

    // TEST raised in the last cycle of a search with no trip: SLEEP rises, the latch stays clear
    where = $sformatf("Voc %.2f V, TEST blocking", voc);
    #(PERIOD / 4);
    test = 0;
    wait_sns(1'b1, 8, waited);
    rises = sleep_rises;
    asleep_rises = slp_rises;
    tick(SEARCH_MAX - 1);
    expect_bit("sns in the last cycle of the search", sns, 1'b1);
    #(PERIOD / 4);
    test = 1;
    tick(4);
    expect_int("SLEEP rises with TEST high", sleep_rises - rises, 1);
    expect_int("sleep entries with TEST high", slp_rises - asleep_rises, 0);
    expect_int("M forced with TEST high", stages(ser), 3);

    // OV in a trial: no entry, then the next search sleeps
    where = $sformatf("Voc %.2f V, OV in a trial", voc);
    #(PERIOD / 4);
    test = 0;
    wait_sns(1'b1, 8, waited);
    rises = sleep_rises;
    tick(50);
    ov = 1;
    tick(10);
    ov = 0;
    wait_sns(1'b0, SEARCH_MAX, waited);
    tick(100);
    expect_bit("asleep after a search with OV", slp, 1'b0);
    expect_bit("stop after a search with OV", stop, 1'b0);
    expect_int("SLEEP rises after a search with OV", sleep_rises - rises, 0);
    expect_int("reset M kept after a search with OV", stages(ser), 2);
    where = $sformatf("Voc %.2f V, after OV", voc);
    enter_sleep();

    // leave asleep for the cases that follow
    run = 0;
    tick(2);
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

    // sleep below the window
    sleep_cases();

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
