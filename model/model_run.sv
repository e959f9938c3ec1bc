// Model runs at one Voc
`timescale 1ns / 1ps

module model_run;
  localparam real PERIOD = 1e9 / 60e3;
  localparam int FRAME = 1024;

  localparam int PERIODIC_WAKE = 65536;

  logic clk = 0, run = 0, ov = 0, test = 0, tsense = 0;
  logic [1:0] msel = 0;
  real voc = 2.0;
  logic [3:1] ser;
  logic sns, rst_int, tst, stop, sleep, slp, cmp;
  real vin, iout, ipad;

  int settle = 200;
  int average = 12;

  foyerpump_model model (.*);

  always #(PERIOD / 2) clk = ~clk;

  // stage count from the ladder's links
  function automatic int stages(input logic [3:1] links);
    stages = 1 + links[1] + links[2] + links[3];
  endfunction

  // sums over whole cycles, taken just after each rising edge publishes the last cycle
  real sum_iout, sum_vin, sum_control, sum_ipad;
  int cycles;
  task automatic clear;
    sum_iout = 0;
    sum_vin = 0;
    sum_control = 0;
    sum_ipad = 0;
    cycles = 0;
  endtask
  task automatic add_cycles(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
      sum_iout += iout;
      sum_vin += vin;
      sum_control += model.control_current;
      sum_ipad += ipad;
      cycles++;
    end
  endtask

  // a cycle of the frame average, with the frame's M and STOP read near its end
  real frame_iout, frame_control;
  int frame_stages, frame_stop;
  task automatic add_frame_cycle(input int n);
    frame_iout += iout;
    frame_control += model.control_current;
    if (n == FRAME - 2) begin
      frame_stages = stages(ser);
      frame_stop = stop;
    end
  endtask

  // Trial timing: cycles from the integrator's release to the comparator's rise, for each M of
  // the averaged frame's search; -1 marks a trial that never trips
  real trial_cycles[1:4];
  realtime released;
  logic recording = 0;
  always @(negedge rst_int) if (sns) released = $realtime;
  always @(posedge cmp)
    if (recording && sns && !rst_int) trial_cycles[stages(ser)] = ($realtime - released) / PERIOD;

  // Count entries into sleep as they happen, since a wake by VIN can follow within the cycle, between
  // two samples.
  int entries = 0;
  always @(posedge slp) if (recording) entries++;

  initial begin
    int sensing_cycles, hold_cycles, period, awake_cycles, wake_cause;
    int wakes;
    bit asleep, asleep_again, woken;
    real hold_iout, hold_control;

    if ($value$plusargs("voc=%f", voc)) $display("model_run: Voc %.3f V", voc);
    else $fatal(1, "model_run: give +voc=V");
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("average=%d", average));

    // leave reset after a few cycles, then force each M with the sensor off
    repeat (4) @(posedge clk);
    run = 1;
    test = 1;
    for (int m = 1; m <= 4; m++) begin
      msel = 2'(m - 1);
      $display("model_run: M = %0d forced", m);
      repeat (settle) @(posedge clk);
      #1;
      if (stages(ser) != m) $fatal(1, "model_run: forced M = %0d but the links give %0d", m, stages(ser));
      clear();
      add_cycles(average);
      $display("forced_iout_m%0d = %.6e", m, sum_iout / cycles);
      $display("forced_vin_m%0d = %.6e", m, sum_vin / cycles);
      $display("forced_control_m%0d = %.6e", m, sum_control / cycles);
    end

    // the same with TSENSE high, the copy flowing to the pad
    tsense = 1;
    for (int m = 1; m <= 4; m++) begin
      msel = 2'(m - 1);
      $display("model_run: M = %0d forced, copy to the pad", m);
      repeat (settle) @(posedge clk);
      #1;
      clear();
      add_cycles(average);
      $display("forced_ipad_m%0d = %.6e", m, sum_ipad / cycles);
    end
    tsense = 0;

    // Release the search. Where the first search trips, skip its frame and average the next whole
    // frame from a search start. Where it sleeps, average from its entry to the next entry, or to
    // the end of the frame after the woken search where that search trips.
    $display("model_run: search");
    test = 0;
    for (int m = 1; m <= 4; m++) trial_cycles[m] = -1;
    recording = 1;

    // SNS stays high from test mode with TSENSE into the first search, so find the search's end
    repeat (4) @(posedge clk);
    #1;
    if (!sns) @(posedge sns);
    @(negedge sns);
    #2;
    asleep = entries > 0;
    wake_cause = 0;
    asleep_again = 0;
    frame_iout = 0;
    frame_control = 0;
    hold_iout = 0;
    hold_control = 0;
    sensing_cycles = 0;
    hold_cycles = 0;
    period = 0;
    if (!asleep) begin
      @(posedge sns);
      @(negedge sns);
      @(posedge sns);
      #1;
      for (int m = 1; m <= 4; m++) trial_cycles[m] = -1;
      for (int n = 0; n < FRAME; n++) begin
        @(posedge clk);
        #1;
        add_frame_cycle(n);

        // the hold, once the held M has run for 16 cycles
        if (sns) sensing_cycles++;
        else if (n >= sensing_cycles + 16) begin
          hold_iout += iout;
          hold_control += model.control_current;
          hold_cycles++;
        end
      end
      period = FRAME;
    end else begin
      $display("model_run: asleep after the first search");
      frame_stages = 0;
      frame_stop = 0;
      woken = 0;
      wakes = model.wakes;
      awake_cycles = 0;
      while (period < PERIODIC_WAKE + 4 * FRAME) begin
        @(posedge clk);
        #1;
        frame_iout += iout;
        frame_control += model.control_current;
        period++;

        // the cycles asleep, the search after the wake, and what follows it
        if (!woken && model.wakes == wakes) begin
          hold_iout += iout;
          hold_control += model.control_current;
          hold_cycles++;
        end else if (!woken) begin
          woken = 1;
          wake_cause = model.wake_cause;
          $display("model_run: woken after %0d cycles asleep", hold_cycles);
        end else if (entries > 1) begin
          asleep_again = 1;
          break;
        end else begin
          if (sns) sensing_cycles++;
          else if (sensing_cycles > 0) awake_cycles++;
          if (awake_cycles >= FRAME) break;
        end
      end
      if (!woken) $fatal(1, "model_run: no wake within %0d cycles", period);
      if (!asleep_again && awake_cycles < FRAME) $fatal(1, "model_run: the woken search neither slept nor held");

      // a woken search that trips keeps the part awake, so its next frame gives the figures
      if (!asleep_again) begin
        frame_iout = 0;
        frame_control = 0;
        @(posedge sns);
        #1;
        for (int n = 0; n < FRAME; n++) begin
          @(posedge clk);
          #1;
          add_frame_cycle(n);
        end
        period = FRAME;
      end
    end
    recording = 0;
    if (hold_cycles == 0 && !asleep) $fatal(1, "model_run: the search left no hold in the frame");
    for (int m = 1; m <= 4; m++) $display("trial_cycles_m%0d = %.3f", m, trial_cycles[m]);
    $display("search_m = %0d", frame_stages);
    $display("search_stop = %0d", frame_stop);
    $display("search_cycles = %0d", sensing_cycles);
    $display("sleeps = %0d", asleep);
    $display("wake_cause = %0d", wake_cause);
    $display("sleeps_again = %0d", asleep_again);
    $display("asleep_cycles = %0d", asleep ? hold_cycles : 0);
    $display("period_cycles = %0d", period);
    $display("frame_iout = %.6e", frame_iout / period);
    $display("frame_control = %.6e", frame_control / period);

    // asleep, the hold figures cover the cycles asleep, and read 0 where VIN woke the part at once
    $display("hold_iout = %.6e", hold_cycles > 0 ? hold_iout / hold_cycles : 0.0);
    $display("hold_control = %.6e", hold_cycles > 0 ? hold_control / hold_cycles : 0.0);
    $display("vbuf = %.6e", model.vbuf);
    $finish;
  end

  // a run that stalls is an error, never a result
  initial begin
    #10;
    #(PERIOD * (4 + 8 * (settle + average + 10) + 8 * FRAME + PERIODIC_WAKE));
    $fatal(1, "model_run: time-out");
  end

endmodule
