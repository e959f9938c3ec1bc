// foyerpump real-number model
`timescale 1ns / 1ps

module foyerpump_model (
    input  logic       clk, run, ov, test, tsense,
    input  logic [1:0] msel,
    input  real        voc,       // V, TEG open-circuit voltage
    output logic [3:1] ser,
    output logic       sns, rst_int, tst, stop, sleep, cmp,
    output logic       slp,       // wake block's latch, high while asleep
    output real        vin,       // V, pump input node
    output real        iout,      // A, average output current into VBUF over the last clock cycle
    output real        ipad);     // A, copy current at the pad while tst is high, else 0

  import model_parameters::lookup;

  // buffer and TEG
  real vbuf, r_teg;

  // ladder, one entry for each flying capacitor or for each stage count
  real c_fly, c_in;
  real c_bottom[1:4], c_top[1:4];
  real r_phase1[1:4], r_phase2[1:4], q_drive[1:4];

  // sensor and comparator
  real copy_ratio, drop_1ua, drop_slope, v_thermal, c_int, vref, t_comparator;

  // controller current from the buffer
  real i_controller, i_sensor_idle, i_sensor_on;
  real control_current;  // A, over the last clock cycle

  // wake block
  real v_wake, i_sleep;
  int wake_delay_cycles;
  localparam int PERIODIC_WAKE = 65536;

  typedef enum int {
    NO_WAKE,
    WAKE_VIN,
    WAKE_PERIODIC,
    WAKE_EN,
    WAKE_TEST
  } wake_t;

  wake_t wake_cause = NO_WAKE;
  int asleep_cycles = 0;
  int ready_cycles = 0;  // cycles since the last wake
  int wakes = 0;

  // read every parameter at time 0
  initial begin
    vbuf = lookup("vbuf");
    if ($value$plusargs("vbuf=%f", vbuf)) $display("model: VBUF %.3f V from +vbuf", vbuf);
    r_teg = lookup("r_teg");
    c_fly = lookup("c_fly");
    c_in = lookup("c_in");
    for (int i = 1; i <= 4; i++) begin
      c_bottom[i] = lookup($sformatf("c_bottom%0d", i));
      c_top[i] = lookup($sformatf("c_top%0d", i));
      r_phase1[i] = lookup($sformatf("r_phase1_m%0d", i));
      r_phase2[i] = lookup($sformatf("r_phase2_m%0d", i));
      q_drive[i] = lookup($sformatf("q_drive_m%0d", i));
    end
    copy_ratio = lookup("copy_ratio");
    drop_1ua = lookup("drop_1ua");
    drop_slope = lookup("drop_slope");
    v_thermal = lookup("v_thermal");
    c_int = lookup("c_int");
    vref = lookup("vref");
    t_comparator = lookup("t_comparator");
    i_controller = lookup("i_controller");
    i_sensor_idle = lookup("i_sensor_idle");
    i_sensor_on = lookup("i_sensor_on");
    v_wake = lookup("v_wake");
    i_sleep = lookup("i_sleep");
    wake_delay_cycles = int'(lookup("wake_delay_cycles"));
    if (wake_delay_cycles < 1 || real'(wake_delay_cycles) != lookup("wake_delay_cycles"))
      $fatal(1, "model: wake_delay_cycles must be a whole number of cycles above 0");
    ready_cycles = wake_delay_cycles;
  end

  // Ladder
  // A series link i joins the top of capacitor i to the bottom of capacitor i+1, so capacitor i
  // sits in group 1 + (series links below it). Each group's capacitors are in parallel in phase 2.
  function automatic int group_of(input int cap, input logic [3:1] links);
    group_of = 1;
    for (int i = 1; i < cap; i++) group_of += links[i];
  endfunction

  // ladder state at the end of the last phase
  real v_cap[1:4];  // top minus bottom
  real v_top[1:4];  // top plate against VSS, in phase 2
  real v_node;  // VIN
  real v_phase1;  // VIN at the end of phase 1
  real i_top;  // current leaving the top of the stack at the end of phase 2
  real i_phase2;  // mean current out of the top over the last phase 2

  // present configuration and the phase-2 solution
  logic [3:1] links;
  int stages;
  int size[1:4];
  real v_group[1:4], v_group_end[1:4], v_level[1:4], q_group[1:4];
  real c_string, c_node2, t_phase2;

  // Trial drop
  // The sense array runs in weak inversion with its drop as VSD, so its current is
  // 1 uA exp((drop - drop_1ua) / drop_slope) (1 - exp(-drop / Vt)); the drop is found by bisection.
  function automatic real trial_drop(input real current);
    real low, high, middle;
    low = 0;
    high = 0.5;
    if (current <= 0) return 0;
    repeat (40) begin
      middle = (low + high) / 2;
      if (1e-6 * $exp((middle - drop_1ua) / drop_slope) * (1 - $exp(-middle / v_thermal)) < current) low = middle;
      else high = middle;
    end
    trial_drop = (low + high) / 2;
  endfunction

  // Phase 1: every top plate on VIN, every bottom plate on VSS
  // The capacitors share charge with the reservoir and their top-plate strays, then the TEG
  // charges them all together. They end one path's drop below VIN.
  task automatic phase_one(input real duration, output real v_mean);
    real c_node, v_start, tau, v_end, i_end;
    c_node = c_in;
    v_start = c_in * v_node;
    for (int i = 1; i <= 4; i++) begin
      c_node += c_fly + c_top[i];
      v_start += c_fly * v_cap[i] + c_top[i] * v_top[i];
    end
    v_start /= c_node;
    tau = r_teg * c_node;
    v_end = voc - (voc - v_start) * $exp(-duration / tau);
    i_end = (voc - v_end) / r_teg;
    for (int i = 1; i <= 4; i++) begin
      v_cap[i] = v_end - i_end * (c_fly / c_node) * r_phase1[stages];
      v_top[i] = v_end;
    end
    v_mean = voc - (voc - v_start) * tau / duration * (1 - $exp(-duration / tau));
    v_node = v_end;
    v_phase1 = v_end;
  endtask

  // Phase 2: the groups stacked on VIN, the top on VBUF
  // For a trial VIN at the end, the TEG's charge and the strays' charge fix the charge through
  // each group, and the function returns the voltage at the top of the stack less the switches'
  // drop. Every term is linear in VIN, so two trials solve it.
  function automatic real stack_top(input real x);
    real q, level, q_teg;
    q_teg = c_node2 * (voc - x) * ($exp(t_phase2 / (r_teg * c_node2)) - 1);
    q = q_teg - c_in * (x - v_node);
    for (int i = 1; i <= 4; i++) if (group_of(i, links) == 1) q -= c_bottom[i] * x;

    level = x;
    for (int k = 1; k <= stages; k++) begin
      q_group[k] = q;
      v_group_end[k] = v_group[k] - q / (size[k] * c_fly);
      level += v_group_end[k];
      v_level[k] = level;

      // strays on the node between group k and group k+1
      if (k < stages)
        for (int i = 1; i <= 4; i++) begin
          if (group_of(i, links) == k) q -= c_top[i] * (level - v_phase1);
          if (group_of(i, links) == k + 1) q -= c_bottom[i] * level;
        end
    end

    i_top = c_string / c_node2 * (voc - x) / r_teg;
    stack_top = level - i_top * r_phase2[stages];
  endfunction

  task automatic phase_two(input real duration, input logic sensing, output real v_mean,
                           output real q_ladder);
    real target, f_low, f_high, x, tau, v_start;

    // group the capacitors
    links = ser;
    stages = group_of(4, links);
    for (int k = 1; k <= 4; k++) begin
      size[k] = 0;
      v_group[k] = 0;
    end
    for (int i = 1; i <= 4; i++) begin
      size[group_of(i, links)]++;
      v_group[group_of(i, links)] += v_cap[i];
    end
    c_string = 0;
    for (int k = 1; k <= stages; k++) begin
      v_group[k] /= size[k];
      c_string += 1 / (size[k] * c_fly);
    end
    c_string = 1 / c_string;
    c_node2 = c_in + c_string;
    for (int i = 1; i <= 4; i++) if (group_of(i, links) == 1) c_node2 += c_bottom[i];
    t_phase2 = duration;

    // During a trial the top drives VBUF through the sense array, which drops more than the
    // output switch. The drop is taken at the last phase 2's mean current, since it moves slowly;
    // the current at the end of the phase is mostly the TEG's share and reads high at low output.
    target = vbuf + (sensing ? trial_drop(i_phase2) : 0.0);

    // solve for VIN at the end of the phase, then set the state from the solution
    f_low = stack_top(0.0) - target;
    f_high = stack_top(1.0) - target;
    x = -f_low / (f_high - f_low);
    void'(stack_top(x));

    for (int i = 1; i <= 4; i++) begin
      v_cap[i] = v_group_end[group_of(i, links)];
      v_top[i] = (group_of(i, links) == stages) ? target : v_level[group_of(i, links)];
    end

    // charge out of the top, less what lifts the top group's strays from VIN to the buffer
    q_ladder = q_group[stages];
    for (int i = 1; i <= 4; i++)
      if (group_of(i, links) == stages) q_ladder -= c_top[i] * (target - v_phase1);
    i_phase2 = q_ladder / duration;

    tau = r_teg * c_node2;
    v_start = voc - (voc - x) * $exp(duration / tau);
    v_mean = voc - (voc - v_start) * tau / duration * (1 - $exp(-duration / tau));
    v_node = x;
  endtask

  // Halted pump: every switch open, so the TEG charges the reservoir alone
  task automatic halted(input real duration, output real v_mean);
    real tau, v_start;
    tau = r_teg * c_in;
    v_start = v_node;
    v_node = voc - (voc - v_start) * $exp(-duration / tau);
    v_mean = voc - (voc - v_start) * tau / duration * (1 - $exp(-duration / tau));
  endtask

  function automatic real controller_current();
    return slp ? i_sleep : i_controller + (sns ? i_sensor_on : i_sensor_idle);
  endfunction

  // Clock
  // CLK high is phase 1. Each phase is worked out at its start, with the length that the same
  // phase had in the last cycle, so the pump starts once a whole clock period has been seen.
  realtime t_rise, t_fall;
  real t_high, t_low;
  logic timed;

  // cycle sums, published at the rising edge that ends the cycle
  real q_buffer, q_copy_cycle, v_sum, q_control;

  // integrator
  real v_int;

  initial begin
    for (int i = 1; i <= 4; i++) begin
      v_cap[i] = 0;
      v_top[i] = 0;
    end
    v_node = 0;
    v_phase1 = 0;
    i_top = 1e-6;
    i_phase2 = 1e-6;
    stages = 2;
    t_rise = -1;
    t_fall = -1;
    t_high = 0;
    t_low = 0;
    timed = 0;
    q_buffer = 0;
    q_copy_cycle = 0;
    v_sum = 0;
    q_control = 0;
    v_int = 0;
    cmp = 0;
    slp = 0;
    vin = 0;
    iout = 0;
    ipad = 0;
    control_current = 0;
  end

  always @(posedge clk) begin
    real v_mean;

    // close the last cycle
    if (t_fall >= 0) t_low = ($realtime - t_fall) * 1e-9;
    if (timed) begin
      iout = q_buffer / (t_high + t_low);
      ipad = q_copy_cycle / (t_high + t_low);
      vin = v_sum / (t_high + t_low);
      control_current = q_control / (t_high + t_low);
    end
    t_rise = $realtime;
    timed = (t_high > 0 && t_low > 0);
    q_buffer = 0;
    q_copy_cycle = 0;
    v_sum = 0;
    q_control = 0;

    // phase 1
    if (timed) begin
      if (stop || ov || slp) halted(t_high, v_mean);
      else phase_one(t_high, v_mean);
      v_sum += v_mean * t_high;
      q_control += controller_current() * t_high;
    end
  end

  always @(negedge clk) begin
    real v_mean, q_ladder, q_copy, v_before, t_cross;

    if (t_rise >= 0) t_high = ($realtime - t_rise) * 1e-9;
    t_fall = $realtime;

    if (timed) begin
      // phase 2, and the drivers' charge for the whole cycle
      q_ladder = 0;
      if (stop || ov || slp) halted(t_low, v_mean);
      else begin
        phase_two(t_low, sns, v_mean, q_ladder);
        q_buffer -= q_drive[stages];
      end
      v_sum += v_mean * t_low;
      q_control += controller_current() * t_low;

      // the replica's share leaves the buffer's path while SNS is high
      q_copy = (sns && q_ladder > 0) ? copy_ratio * q_ladder : 0.0;
      q_buffer += q_ladder - q_copy;
      if (tst) q_copy_cycle += q_copy;

      // Integrator and comparator
      // The copy is spread evenly over phase 2, and the comparator rises its own delay after
      // VINT crosses VREF. The rise is kept within the cycle so that a reset never meets it late.
      if (rst_int || tst || !sns) begin
        v_int = 0;
        cmp = 0;
      end else begin
        v_before = v_int;
        v_int += q_copy / c_int;
        if (v_before < vref && v_int >= vref) begin
          t_cross = (vref - v_before) / (v_int - v_before) * t_low + t_comparator;
          if (t_cross < 0) t_cross = 0;
          if (t_cross > 0.99 * (t_low + t_high)) t_cross = 0.99 * (t_low + t_high);
          cmp <= #(t_cross * 1e9) 1'b1;
        end
      end
    end
  end

  // Wake block
  // SLEEP sets the latch, which then holds the logic in reset with its clock stopped and halts
  // the pump. EN low (run here) and TEST high clear it, and TEST high blocks it. While it is set,
  // VIN above v_wake or PERIODIC_WAKE clock cycles clear it. After a wake the logic stays in
  // reset for wake_delay_cycles more cycles, the wake block's READY delay.
  wire logic_run = run && !slp && ready_cycles >= wake_delay_cycles;
  wire logic_clock = clk && !slp;

  // The latch sets a nanosecond after SLEEP rises, so that a testbench can see SLEEP and STOP
  // before the reset that the latch applies takes them down again.
  always @(posedge sleep)
    if (logic_run && !test) slp <= #1 1'b1;

  // clear on EN low or TEST high at once
  always @(negedge run or posedge test)
    if (slp) begin
      slp = 1'b0;
      wake_cause = wake_t'(run ? WAKE_TEST : WAKE_EN);
      wakes++;
      // EN low restarts the part, and RUN alone times the logic's release after it
      if (!run) ready_cycles = wake_delay_cycles;
    end

  // wake by VIN or by the divider at each clock edge
  always @(posedge clk)
    if (slp) begin
      asleep_cycles++;
      if (v_node > v_wake || asleep_cycles >= PERIODIC_WAKE) begin
        wake_cause = wake_t'((v_node > v_wake) ? WAKE_VIN : WAKE_PERIODIC);
        slp = 1'b0;
        wakes++;
      end
    end else asleep_cycles = 0;

  // count the READY delay on falling edges, so that the logic never leaves reset on its own clock edge
  always @(negedge clk)
    if (slp) ready_cycles = 0;
    else if (ready_cycles < wake_delay_cycles) ready_cycles++;

  // search logic, unchanged
  mppt search (.clk(logic_clock), .run(logic_run), .cmp, .ov, .test, .tsense, .msel, .ser, .sns, .rst_int, .tst,
               .stop, .sleep);

endmodule
