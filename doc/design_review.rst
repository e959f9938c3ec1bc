Design review
=============

The plan of foyerpump was reviewed before design work against the requirements alone, and each finding
below was shown with a concrete failing case (DR1 to DR13). A second review of the plan added the cases
R1 to R3, and a review of the first whole circuit, made by reading its netlists and by running the
tracking bench at Voc values that its rows did not cover, added DR14 to DR20. A review of the drawn core,
the model and the logic, which also ran the logic benches against single-edit mutants and pump_eff on an
RC extraction, added DR21 to DR32, and a review of the plan for the sleep mode and the remaining layouts
added DR33 to DR37. Whole-circuit runs with a fast cell ramp added R4, and with the reference on the cell, R5. Each row names the test or run that covers the finding and its status with the
design as it stands. Every item that is not met is
also on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 6 24 24 21 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR1
     - high
     - The output switch drops only a few mV, so the replica loop's offset becomes a 12 to 46% copy error
       at Voc 1.2 V.
     - The fix changed. While SNS is high the output flows through 400 diode-connected units and a
       four-unit replica matched to them, so the copy rests on matching and not on the loop's offset.
     - tester_copy at every corner, Voc 1.2 and 2.0 V, and tester_copy_mismatch over 10 samples.
     - tester_copy is met at every corner (7.2% at worst). tester_copy_mismatch reads 0.9 to 5.5% over 10 samples at Voc 1.2 and 2.0 V with the extracted core, once merged units carry their own mismatch spread (note on merged mismatch; the 16.7% seen before came from the merge sharing one draw among 400 units).
   * - DR2
     - high
     - In phase 1 the replica carries no current and the holding loop rails, losing copied charge at each
       phase 2.
     - The loop works in phase 2 only and holds its gate on a capacitor through phase 1. The sensor is
       powered only while SNS is high.
     - tester rows for each M, sensor_phase_margin at the phase-2 point.
     - Met at every corner. The loop holds its gate through phase 1, and sensor_phase_margin is 88 to 93 deg with the drawn replica.
   * - DR3
     - high
     - A tracking reference taken with the replica diverting current reads every ratio 10% high, so a wrong
       M passes.
     - TSENSE pin. The reference runs force M with the sensor off, like the hold state.
     - tracking and tracking_typical, and the planted fault ``search_keeps_slowest``, which
       tracking_typical must catch.
     - tracking_typical is met. The two ss_cold runs of the tracking row had been voided by a co-simulation error where the forced-M pins switched on a clock edge. With the pins moved a quarter cycle off the edges, the ss_cold run at Voc 2.0 V gave 100.03% (note on the co-simulation time reversal). The planted fault was caught by tracking_typical (37.4%) in an earlier CI run and is now aimed at logic_bench, which runs in seconds.
   * - DR4
     - high
     - A high-gain single-stage OTA puts its pole near the pass device's, giving 5 to 40 degrees of margin.
     - OTA gain of about 6 to 10, dominant output pole with 111 pF, feed-forward capacitor across the
       divider's upper leg.
     - regulation_phase_margin over loads of 0, 120 and 240 nA, both buffer voltages, every corner.
     - Met at every corner and both buffers, and at the three crossings (73.8 deg at the lowest).
   * - DR5
     - high
     - When Voc falls to 1.0 V no trial trips, M = 1 is kept, and below Voc = VBUF/(M+1) the pump drains
       the cell.
     - A search with no trip raises STOP until the next search.
     - Directed logic test (no-trip case), the whole circuit at Voc 0.5 V (``make tracking-low-voc``),
       the model's Voc sweep.
     - Covered. The no-trip case passes in the directed logic test and in the testbench around the model (Voc 0.3 V raises STOP and keeps M). At Voc 0.5 V the whole circuit raised STOP and kept M = 2, so the cell lost only the controller's 0.30 uA (note on Voc 0.5 V). The model's sweep from Voc 1.0 to 2.0 V at tt never raises STOP, so the search stops only below Voc 1.0 V.
   * - DR6
     - high
     - Nothing limits VBUF from above, so the buffer heads past 1.8 V after start-up.
     - OV trip against VREF at 1.85 V with 30 mV of hysteresis stops the pump.
     - The startup bench prints peak_v over a run with two OV actions, enable_trip prints ov_v.
     - Covered. peak_v stays at or below 1.89 V at every corner with two OV cycles in the run. No row bounds it.
   * - DR7
     - medium
     - Benches that start at 1.8 V never reset the logic, so its outputs stay unknown.
     - The storage cell ramps from 0 V, and a bench fails when a logic output is unknown at the first
       trial.
     - tracking_reset (unknown_outputs in the whole circuit), logic_reset (Icarus).
     - Met. tracking_reset counts no unknown output, logic_reset none in Icarus.
   * - DR8
     - medium
     - After a sag below the EN fall, the diode alone cannot restart the harvester at low Voc.
     - EN falls at or below 0.7 V. The minimum start-up Voc is measured and stated.
     - ``make startup-low-voc`` (Voc 1.2, 1.4 and 1.6 V), recorded.
     - Run at tt. The whole circuit starts from an empty cell at Voc 1.2, 1.4 and 1.6 V (EN at 0.89 V, the buffer at 1.83 to 1.84 V after 22 ms), so the minimum start-up Voc is 1.2 V or less at tt (note on start-up at low Voc), as the datasheet states. Lower Voc and the other corners were not run.
   * - DR9
     - medium
     - At VIN near 0.96 V a standard switch keeps almost no overdrive, negative at ss_cold 1.6 V.
     - On-resistance targets at ss_cold 1.6 V for every switch, lvt devices or transmission gates at VIN
       and mid-stack.
     - Switch table in the pump_core note, pump_efficiency and pump_efficiency_extracted at ss_cold.
     - Met. The switch table is in the pump_core note, and pump_efficiency_extracted is 92.2% at ss_cold.
   * - DR10
     - medium
     - The pump table assumed a stiff VIN, which the circuit does not have.
     - Reservoir-less steady-state currents, switches chosen from the real node swings. The input
       reservoir added for DR20 now stiffens VIN.
     - model_agreement at Voc 2.0 V for M = 1 to 4.
     - Met. model_agreement gave 1.08% at tt, 0.87% at ss_cold and 3.26% at ff_hot, worst of M = 1 to 4 (``signoff sim`` of the model bench; the model keeps VIN's swing with the reservoir as built).
   * - DR11
     - medium
     - The logic's charge at each clock edge droops VLOG beyond its window on a small capacitor.
     - C_out of 111 pF and at most 2 pC a cycle. The benches load VLOG with the logic's pulsed charge.
     - regulation_vout and regulation_mismatch with the pulsed load, tracking at every corner.
     - Met at every corner, over mismatch and at the three crossings (VLOG 1.356 to 1.424 V).
   * - DR12
     - medium
     - The search costs about 5% of the harvest, not the 1% budgeted.
     - The loss budget states up to 5% for the search.
     - The model's net power with and without the search.
     - Measured on the model at tt. Over a frame the hold and the search together deliver 96.1 to 96.2% of the best fixed M from Voc 1.5 to 2.0 V, so the search costs 3.8 to 3.9% there. From 1.0 to 1.35 V it costs 3.6 to 8.7%, because trials run longer, and at 1.40 and 1.45 V, just above the M = 1 to 2 crossover, the search keeps M = 2 and the frame gives 93.2 and 89.8%. Net of the controller, the cell gains 82.4% of Voc²/4R at 2.0 V and 30.8% at 1.0 V (model sweep).
   * - DR13
     - medium
     - The periphery outside the core takes more area than budgeted.
     - About 0.1 mm² for the periphery and 0.5 mm² for the whole IP.
     - The datasheet's area table from the layout and the flow.
     - Partly covered. The datasheet's area table gives the drawn core 0.429 mm² from signoff, 7% over the plan's 0.40 mm² budget (pending), the logic 2,470 um² from the flow, and the other blocks about 0.16 mm² estimated from their devices, so the whole IP is about 0.59 mm² against the plan's 0.5 mm².
   * - DR14
     - high
     - At Voc 1.0 V no trial trips, STOP halts the pump and the cell loses 0.51 uW, where a fixed M = 2
       gives 1.27 uW (power_pct -40%).
     - C_int is 3.0 pF, and the sense array's trial drop is smaller (DR16), so the best trial at Voc 1.0 V trips within the cap.
     - tracking_low_voc_typical (Voc 1.0 V, tt) in CI, ``make tracking-low-voc-corners`` at ss_cold and
       ff_hot, recorded.
     - Partly fixed. tracking_bottom_voc is met at tt, and the make target gave M = 2 and 100.0% at ss_cold and ff_hot (schematic core). With the cap corner and mismatch counted, M = 1 and M = 2 at Voc 2.0 V stay only 0.92 counts apart at the low MIM corner. Both ends need a second C_int range, an architecture change that is not made (pending, sense_window).
   * - DR15
     - high
     - startup_enable read 0.689 V at ss_cold, while the slow-ramp bench gave 0.931 V.
     - The enable mirror is smaller (w = 2, l = 4) and its tail faster, and a 2 pF capacitor makes up for the upper tap's lag, so the trip no longer moves with the ramp rate.
     - startup_enable at every corner, and enable_fast_ramp on the enable_trip bench at about 2 V/ms at
       every corner.
     - Fixed. startup_enable holds at every corner and enable_fast_ramp on every corner. A crossing then showed EN latching high from 0 V in one sample, which standard-Vt output PMOS fixed (row of the crossing configuration).
   * - DR16
     - medium
     - The sense array's 0.3 V drop during a trial favours higher M. At Voc 1.5 V the search kept M = 2
       at 3.91 uW where M = 1 gave 4.45 uW (87.9%).
     - The sensor holds the array's gate (SGATE) one unit's VSG at 0.25 nA below VBUF while SNS is high, so a trial drops about 0.1 V instead of 0.3 V.
     - tracking_mid_voc_typical (Voc 1.5 V, tt) in CI.
     - Fixed. tracking_mid_voc is met at tt (M = 1 kept, 100.2%).
   * - DR17
     - medium
     - The sensor_loop bench drove one w = 1 l = 1 replica from a controlled source, unlike pump_core's
       four w = 2 l = 2 units.
     - The bench holds the replica as pump_core has it, at copy currents from the lowest trial to M = 1
       at Voc 2.0 V.
     - sensor_phase_margin at every corner.
     - Fixed. sensor_phase_margin is met at every corner with the drawn array and replica at 0.965 to 9.72 uA.
   * - DR18
     - medium
     - A whole-circuit cycle cost 1.3 s of CPU, so CI took 40 minutes before the extracted core added its
       devices.
     - Decks no longer than what they show needs (the start-up deck ends after the first search and two
       OV actions), merged parallel units in the extracted core, the cost measured again.
     - The CPU note, and the whole CI run on 8 cores. The controller deck now runs the search and 64
       hold cycles and sums the frame from them, with the whole frame kept as ``make controller-frame``.
     - Met. The clean-clone CI run with the drawn sensor and comparator took 31 min 36 s on an otherwise idle 8-core machine and 168.5 CPU-minutes. The architecture's CI budget records 27 minutes and 154 CPU-minutes on an idle machine for the design before these changes, so the earlier runs of 68 and 69 minutes most likely met a loaded machine.
       Eight runs side by side each take about twice as long as one alone, and the tracking deck's forced-M windows cannot be shortened (CPU note).
   * - DR19
     - low
     - This table showed DR1's status in the rows DR10 to DR13, and the notes described a 100-unit array.
     - Each row has its own status, and the notes describe the 400-unit array.
     - Read again when this table was rewritten.
     - Fixed. Each row now has its own status column.
   * - DR20
     - medium
     - VIN swung from -0.17 to 1.53 V at Voc 1.2 V and M = 2 in hold, and to -0.53 V during trials at
       Voc 1.0 V.
     - A 21 pF input reservoir in pump_core takes the bottom plates' charge at each phase-2 start. No
       switch order avoids the step, because that charge must come from VIN or from the cell.
     - vin_min_v and vin_max_v printed by pump_eff and tracking, and the table in the note on the TEG pin.
     - Fixed in hold and trials. VIN stays between 0.05 V and Voc in every tracking run recorded, and rises 0.11 V above Voc only at Voc 0.5 V, where the pump runs backwards during the trials.
   * - R1
     - high
     - A RUN trip above a 1.6 V buffer keeps the logic in reset, M stays at 2, and no row sees it.
     - Rows that hold the RUN trip between 1.4 and 1.58 V at every corner and over mismatch, and a tracking
       row at a 1.6 V buffer.
     - release_window, release_mismatch, tracking_low_buffer, ``make tracking-low-buffer``.
     - Met. release_window and release_mismatch hold at every corner, and tracking at a 1.6 V buffer is met at tt in CI and at ss_cold and ff_hot in the recorded make target (100.0 to 100.3%).
   * - R2
     - high
     - With the patch's bandgap still at 0 V, OV sets as soon as EN rises and start-up hangs on the diode.
     - OV is held low while RUN is low.
     - The startup bench holds VREF at 0 V until the buffer reaches 1.4 V.
     - Met. The startup bench holds VREF at 0 V until the buffer reaches 1.4 V.
   * - R3
     - high
     - At M = 4 and Voc 1.2 V the bottom plates push charge backwards through the output switch at the
       start of phase 2, which a one-way mirror cannot subtract, so the copy reads high.
     - The sense path is a matched pair of diode-connected devices, which conduct one way only.
     - tester_copy at Voc 1.2 V for each M.
     - Met. tester_copy at Voc 1.2 V, every M.
   * - DR21
     - medium
     - The strip of switches was placed by a running x that ended at 72% of the width, and the output
       switch reached C4 over 253 um of 0.3 um met2.
     - Each switch group starts under the capacitor that it serves, the output and sense group under C4
       beside the sense array, and the script asserts it.
     - The layout note's placement and IR table; ``make core-rc``.
     - Fixed. The script asserts the placement, and pump_efficiency_extracted reads 91.85 / 91.82 / 91.73% at tt / ss_cold / ff_hot on the redrawn core (``signoff run signoff/pump_core.toml``). The core grew to 0.475 mm², which is on the pending list.
   * - DR22
     - low
     - The VIN reservoir sat at the far end of a 650 um VIN track and rose 0.24 V above the port at the
       phase edges.
     - The reservoir sits where VIN enters, beside the input switches, on a 12 um VIN bus.
     - vin_min_v and vin_max_v; ``make core-rc``.
     - Fixed. In the RC run VIN's wire stays within -3.2 to +8.3 mV of its port (before -8.3 to +221 mV), and VIN at the switch end spans 0.765 to 0.999 V.
   * - DR23
     - medium
     - VSS and VBUF were single 0.3 um tracks shared by switches and logic; VSS swung from -0.20 to
       +0.11 V inside the core.
     - Switch and logic branches of VSS and VBUF joined only at the port, every rail sized from its
       phase-edge peak (up to 7 mA), the IR table written beside the drawing and asserted (10 mV on a
       switch path, 2 mV on a logic rail).
     - The IR table in the layout note; ``make core-rc`` before and after.
     - Fixed. The RC run's rail wires stay within -1.5 to +4.7 mV (VSS) and -6.5 to +2.7 mV (VBUF) of their ports; the larger excursions left sit at small logic devices' contacts (+40 mV at one driver's source), not on a rail.
   * - DR24
     - medium
     - CI extracts capacitance only, so wiring resistance reached no row.
     - Wiring resistance made negligible by construction and estimate; one pump_eff run on an RC
       extraction recorded before and after each redraw; the datasheet says that extracted figures
       carry wiring capacitance only.
     - ``make core-rc`` (outside CI, 18 minutes on one core); the datasheet's source column.
     - Covered. The RC run gave 92.15% before and 91.98% after the redraw at tt, against 91.85% on the C-only extraction.
   * - DR25
     - high
     - A trial read the synchronised CMP as a level, so a comparator stuck high tripped every trial at
       count 1 and STOP never rose.
     - A trial trips only on a rise seen after the release; a CMP high at the release is no trip.
     - logic_bench case with CMP held high.
     - Fixed. The held-high case gives STOP in the judged bench (failures 0).
   * - DR26
     - medium
     - X-optimistic code hid a register without reset, and the reset test covered 20 cycles with all
       inputs low.
     - Every decision is a conditional operator and the links decode is a bit mapping; the reset test
       runs a whole frame with a no-trip search and a test-mode entry, on the RTL and on the routed
       netlist, and checks every output at every edge.
     - logic_reset.
     - Fixed. unknown_outputs is 0 on the RTL and on the routed netlist, and the mutant that deletes the held register's reset is caught.
   * - DR27
     - medium
     - Leaving test mode was never checked, and the check that claimed it waited without a limit.
     - Bounded waits; TEST raised in the hold and mid-count; a search starts within 3 cycles of TEST
       falling.
     - logic_bench.
     - Fixed. The directed cases run in the judged bench, and deleting the state change on TEST is caught.
   * - DR28
     - medium
     - The judged bench missed a tie kept by the higher M, a one-flop synchroniser and a STOP that ignored
       the last trial.
     - The judged bench holds the directed cases and checks the exact M where the model separates the
       candidates by more than a count (Voc 1.1 and 1.2 V).
     - logic_bench, with the mutants tried in the search logic note.
     - Fixed. Of 30 single-edit mutants 27 are caught, all five that this review named among them. The three that escape change no output, and are listed in the note.
   * - DR29
     - medium
     - The judged fast hold slack was an asynchronous input's, RUN was a full false path, and one nominal
       SPEF served both corners.
     - Asynchronous inputs bounded by set_max_delay -ignore_clock_latency with their hold checks
       dropped, no full false path, maximum RC at the slow corner and minimum RC at the fast one.
     - flow_slack_slow, flow_slack_fast, flow_routing.
     - Met. Slack is 1.74 ns slow and 0.21 ns fast, with no route violation (``make flow``); the flow bench fails if a corner's report names the wrong RC rules.
   * - DR30
     - medium
     - The model's sensor half (copy ratio, trial drop, C_int, comparator delay) entered no compared
       figure, and its copy read 8 to 9% below the transistors' at Voc 1.0 V.
     - The model bench runs pump_core, the reference and the sensor in test mode with TSENSE high at Voc
       1.0 and 2.0 V for M = 1 to 4 and compares the pad currents. It prints the trial timings at Voc
       1.0 V, and the tracking bench prints its own.
     - Own row model_copy_agreement at every corner; trial_cycles figures of both benches.
     - Open. Seven of the eight points agree within 4% at tt, but M = 1 at Voc 1.0 V reads 32.3% high after three recorded attempts at the trial drop (model note, pending list). The trial timings at Voc 1.0 V agree within 0.1 cycle with the tracking bench's.
   * - DR31
     - medium
     - model_window_tracking judged four Voc values and printed 100 while the sweep held 92.7% at Voc
       1.45 V; the sweep ran by hand at tt only, without trial counts.
     - The bench runs the whole sweep from Voc 1.0 to 2.0 V in 0.05 V steps at every corner, judges the
       worst point and writes the table with each trial's timing.
     - model_window_tracking; ``doc/model_sweep.csv`` from ``make model-sweep``.
     - Met. The worst point of the sweep at tt is 100% on the merged design (``make model``); before the sensor and comparator were drawn and the logic's outputs registered it was 92.68% at Voc 1.45 V.
   * - DR32
     - low
     - The net-power figure took the logic's share from an estimated inverter load and counted the bias
       twice during trials.
     - The controller deck runs the regulator unloaded and the bench adds the post-route report's share;
       the trial deck gives the reference a supply of its own.
     - model_net_power.
     - Fixed. The logic's share comes from the report (108.8 nA at tt after the registered outputs), and i_sensor_on fell from 149 to 122 nA with the reference apart. model_net_power reads 82.30% at tt.
   * - DR33
     - high
     - Asleep at ff_hot the detector, the lvt charge diode, the disabled regulator's lvt pass device and
       a clocked logic held in reset would draw about 200 nA against 150.
     - Standard-Vt switches driven by SLP in the regulator's pass path and the charge diode's path, the
       logic's clock stopped in reset, and a line-by-line leakage budget.
     - sleep_current_corners at ff_hot; the start-up note.
     - Built, one row open. The regulator has a standard-Vt header on SLP, the reference switches off on SLP, the charge diode has a standard-Vt switch (leakage into VIN at ff_hot 55.3 to 0.002 nA, charge-path deck), and the wake block stops the logic's clock. sleep_entry (whole circuit, transistor wake counters) reads 65.5 / 47.0 / 85.1 nA at tt / ss_cold / ff_hot (CI run at commit 5b214af), so sleep_current_corners is met at ff_hot (limit 150 nA) and sleep_current at tt misses 60 nA by the counters' current (pending). The line-by-line figures are in the wake note.
   * - DR34
     - high
     - Drawing the sensor and the regulator would remove the probes that their stability benches alter,
       or fail LVS if kept.
     - Each loop's break point is a pair of ports that the level above joins, and the bench puts its
       probe between them.
     - sensor_phase_margin, sensor_phase_margin_extracted, regulation_phase_margin.
     - Met for the sensor. Its break is the port pair SAMPLE and G, and sensor_phase_margin_extracted reads 84.8 / 85.3 / 89.6 deg at tt / ss_cold / ff_hot on the merged extraction (``signoff run signoff/sensor.toml``). The regulator is not drawn yet and keeps its probe inside, which is on the pending list.
   * - DR35
     - medium
     - A search made while OV is high finds no trip, so a full cell would sleep and wake every few frames.
     - OV enters the logic through a synchroniser, and a search with OV high during a trial raises
       neither SLEEP nor STOP.
     - Logic bench case; a whole-circuit case with the cell above OV.
     - Built. The RTL synchronises OV and a search that saw it in a trial raises neither SLEEP nor STOP; the judged logic bench covers OV at the first and last settling cycles and late in the last trial, and the reset tests include OV (``make logic``). In the whole circuit the above-OV deck (ov_hold, tt, VBUF 1.9 V) reads no sleep entry and no STOP; sleep_above_ov and stop_above_ov run in CI.
   * - DR36
     - medium
     - A part asleep at a Voc between the highest no-trip Voc and V_wake would never wake.
     - A divider of CLK clears the sleep latch every 64 frames.
     - Logic bench case for the periodic wake; the model's sweep from Voc 0.5 V.
     - Built. The logic bench's periodic wake after 65,536 cycles at Voc 1.0 V wakes, trips and holds M = 2, and the model's sweep from Voc 0.5 V records each point's wakes. On transistors the wake counters' stages count at every corner (``benches/wake_toggle.sp``, Gear: 2, 4, 8 and 16 cycles, stages 5 and 6 first high on the 16th and 32nd edges); the 65,536-edge clear itself is checked on the counters' event-driven view (``tests/test_wake_count_view.py``), not on transistors (pending). The first two-phase stage did not count and was replaced (wake note).
   * - DR37
     - medium
     - New rows and drawn blocks could push CI past what two cores finish in 120 minutes.
     - A table of CPU-minutes for each row and fault in the CPU note, kept with each landing.
     - The CPU note's table; CI's wall and CPU figures.
     - Open; the CPU note holds the table. The wake block's 578-MOSFET counters made the tracking deck 2.9 times as costly, so the whole-circuit decks that judge the search carry their event-driven view, and the tracking deck's hold window now starts earlier at higher Voc, held at least 12 cycles after the search by the tracking_search_margin rows. The project's rows stand in the order of their runs' cost, so that no long run starts last. The clean-clone CI run at commit 5b214af took 105 min 35 s and 735.7 CPU-minutes on a machine that ran the decks about twice as slowly as at commit 8ea2283 (79 min 47 s, 357.7 CPU-minutes), over the 60-minute and 180 CPU-minute budget; the CPU note has its tables, and cpu_time is pending.
   * - R4
     - high
     - The logic left reset at VLOG 0 V after a 20 us cell ramp, and 1.24 V after a short sleep.
     - A VLOG detector gates RUNL; the reference's kick is charged asleep.
     - release_vlog, release_vlog_wake, release_wake_rises, tracking_fast_ramp.
     - Met with VREF at 1.2 V before the cell rises (release note); with the reference on the cell, R5.
   * - R5
     - high
     - With VREF rising with the cell, the unbiased supply detector read good: release at VLOG 0 V.
     - Only a biased detector reads good.
     - release_vlog_cell_ref; the planted supply_detector_swapped.
     - Met at all three corners (release note).
