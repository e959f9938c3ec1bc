# Search logic

The search logic (`rtl/mppt.sv`, module `mppt`) runs from VLOG on the patch's 60 kHz clock. RUN clears
a two-flop reset synchroniser, and the logic leaves reset on a clock edge in the hold state at M = 2,
so its first search starts on the next edge. A search that finds no trip raises SLEEP, which puts the
part to sleep through the wake block. You run its Icarus benches with `make logic`, and the flow note
describes how it is placed and routed.

## States

| State | Outputs | Leaves for |
|---|---|---|
| SETTLING | M of the trial, SNS high, integrator in reset | COUNTING after 16 cycles |
| COUNTING | M of the trial, SNS high, integrator released | SETTLING for the next M, or HOLDING after M = 4, on a trip or at count 32 |
| HOLDING | M held, SNS low, integrator in reset, STOP and SLEEP if no trial tripped and OV stayed low in every trial | SETTLING at the end of the 1024-cycle frame |
| TESTING | M = MSEL + 1, SNS and TST equal to TSENSE, integrator in reset | SETTLING on the first edge after TEST falls |

TEST moves the logic into TESTING from any state, so a trial that TEST interrupts is dropped and the
search starts again from M = 1 once TEST falls. The frame counter restarts with that search.

## Trip rule

The count starts at 1 on the release edge and includes the synchroniser's two cycles. A trial trips
only when the synchronised CMP rises between two samples that were both taken at or after the release
edge. For the first two counts the synchroniser still holds samples from the settling cycles, so no
trip is taken there. A comparator that is high at the release therefore never trips, and a search in
which it stays high ends with STOP. The earliest trip is count 3 and the last is count 32. The lowest
count wins, and a tie keeps the lower M, which was tried first.

## Sleep and OV

A search in which no trial trips raises SLEEP as well as STOP, on the same edge, and both stay high
until the next search or reset. SLEEP sets the wake block's latch, which holds the logic in reset
through RUN's path, so in the circuit both outputs fall again within the latch's delay. The latch and
the wakes belong to the wake block and are described with the model.

OV halts the pump, so a search that ran while OV was high proves nothing by finding no trip. OV
enters through a two-flop synchroniser, and the register `ov_seen` notes a synchronised OV seen on
any edge of the search's settling or counting cycles. It is cleared where a search starts and by test
mode. A search with no trip and OV seen raises neither SLEEP nor STOP, lowers a STOP left by the last
search, and keeps the held M. A search in which a trial trips is judged as before, whatever OV did.

Because of the synchroniser, OV counts from the third edge after it rises. An OV pulse that starts
after count 29 of the last trial (CAP - 3) reaches the logic only after the search has ended, and
the search sleeps.

## Registers and timing

Every output comes straight from a flip-flop. The output registers take the value decoded from the
next state, so they change on the same edge as the state and add no cycle to the search. Nothing
between two trials can pass through M = 1 or M = 4 on the way. While RUN is low the reset
synchroniser holds the output registers at their reset values (M = 2, SNS and TST low, integrator in
reset, STOP and SLEEP low), and the level shifters force the same values on the signals that they
carry.

CMP, OV, TEST, TSENSE and both MSEL bits each pass a two-flop synchroniser. A test pin therefore reaches
the outputs on exactly the third rising edge after it changes, which is 2.25 periods after a change a
quarter cycle after a falling edge. The tracking deck ends its forced-M windows 2 periods later than
the pin changes for this reason.

| Register | Bits | Reset |
|---|---|---|
| reset_sync | 2 | 0 (asynchronous, from RUN) |
| cmp_sync, cmp_last, ov_sync, test_sync, tsense_sync, msel_first, msel_sync | 14 | 0 |
| state | 2 | HOLDING |
| trial, held, best | 6 | 0, 1, 0 |
| count, best_count | 12 | 0 |
| found, stopped, ov_seen | 3 | 0 |
| frame | 10 | 1023 |
| ser, sns, rst_int, tst, stop, sleep | 8 | 010, 0, 1, 0, 0, 0 |

Every decision in the next-state logic is a conditional operator, and the stage-count decode is a
plain bit mapping, so an unknown register or input gives unknown outputs in simulation instead of a
chosen branch. No case default or if statement picks a value for an unknown state (see the note on
X-optimistic code).

Sleep needs no state of its own. SLEEP is decoded exactly as STOP is, from the next state and
`stopped_next`, and synthesis keeps one flip-flop for the two outputs.

## Benches

| Bench | Run by | What it holds |
|---|---|---|
| Reset test, RTL (`tb/mppt_reset_tb.sv`) | `make logic`, row logic_reset | No unknown output, SLEEP included, at any clock edge, a quarter cycle after it, or on any output change, from power-up through a 1024-cycle frame whose search never trips, a test-mode entry in the next search, the search after it with OV high for 10 cycles of its first trial, and RUN falling again |
| Reset test, routed netlist | `make logic`, row logic_reset | The same testbench on `6_final.v` from `make flow`, with the kit's cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`) |
| Testbench around the model (`tb/foyerpump_model_tb.sv`) | `make logic`, row logic_bench | The directed cases below, then the model at Voc 1.0, 1.1, 1.2, 1.5, 1.8 and 2.0 V, and the sleep cases with the model's wake block |

The directed cases (`tb/mppt_directed.sv`) drive a second copy of the logic from a stimulus
comparator that rises a set number of edges after each trial's release. Every wait has a limit. Each
search checks the M held, STOP, the search's length to the cycle, the order of the trials, and that
STOP and TST stay low while it runs. The cases are:

- M = 1 and M = 2 ahead, M = 4 one count ahead of M = 3, ties between M = 3 and M = 4 and between
  M = 1 and M = 2.
- Only M = 4 tripping, at the cap's last count, M = 2 at the last count with M = 1 one count past it,
  and one count past the cap, which gives STOP and keeps M. The next search that trips clears STOP.
- A comparator held high in every trial (STOP, M kept), held high at M = 1 only, rising just before
  the release edge at M = 1, and the earliest trip (count 3).
- A whole frame from search start to search start, before and after test mode.
- TEST raised in the hold and in the middle of a count, TSENSE and MSEL changed in test mode, and TEST
  falling. Each change must leave the outputs alone for two edges and reach them on the third, so a
  search starts within 3 cycles of TEST falling.
- TSENSE raised without TEST, which must change nothing, and RUN falling in a search.
- SLEEP, checked beside STOP at the end of every search. It must rise with STOP after a search with
  no trip and never rise in a search.
- OV high for part of a trial: four counts of M = 3 (after a search that left STOP high, which it
  must lower), one edge in the first settling cycle, one edge in the last settling cycle of M = 4,
  and after count 29 of M = 4, the last that reaches the search. Each gives neither SLEEP nor STOP
  and keeps M. OV after count 30 of M = 4 comes too late and the search sleeps. OV in a search that
  trips changes nothing, and OV high over the hold only, falling before the next search, still lets
  that search sleep.

Around the model, the testbench notes the cycle at which each trial's CMP rises. It samples on the
falling edge and the logic on the rising edge, so a trip may read one count apart. Where the soonest
trip leads every other M by more than a count, the M held must be exactly that one (Voc 1.1 and 1.2 V
at the model's typical parameters), and elsewhere it must be within a count of the soonest. The M held
must also deliver at least 85% of the best fixed M.

The sleep cases run the logic inside the model with its wake block (the model note describes the
latch). Every wait has a limit, and a monitor checks at each rise of SLEEP or STOP that the other is
high too. The cases are:

| Case | What must hold |
|---|---|
| Entry | After a search with no trip at Voc 0.3 V, SLEEP rises once, the latch sets, the logic is in reset at M = 2, the output current is 0, VIN is within 10 mV of Voc and the controller draws i_sleep |
| Asleep | 1000 more cycles below V_wake give no wake and no edge of the logic's clock |
| Wake by VIN | Voc stepped to 1.3 V clears the latch within 3 cycles. The logic stays in reset for the READY delay of 32 cycles, its search starts 34 cycles after the wake, trips and holds without STOP |
| Periodic wake | Asleep at Voc 1.0 V, below V_wake, the latch clears after exactly 65,536 cycles, and the search that follows trips and holds M = 2 |
| EN clearing | RUN low clears the latch at once, and the first search follows within 8 cycles of RUN rising |
| TEST while asleep | TEST high clears the latch at once, and the logic enters test mode at the forced M = 3 after the READY delay (37 cycles). It stays there for 2000 cycles at Voc 0.3 V without entering sleep |
| TEST blocking | TEST raised in the last cycle of a search with no trip lets SLEEP rise, but the latch stays clear and the logic enters test mode |
| OV in a trial | OV high for 10 cycles of a search with no trip gives no SLEEP and no STOP, and the next search sleeps |

## Whole circuit

The benches reach this RTL through d_cosim (`tb/mppt_cosim.sv`, compiled into `build/mppt.vvp` by
`make rtl`). After `make rtl layout extract`, the tracking bench was run once at tt with
`signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=2.0 --out build/trk`
(schematic blocks, extracted pump_core):

| Figure | Value |
|---|---|
| unknown_outputs | 0 |
| m_settled | 1, STOP low |
| p_hold_uw | 8.594 |
| p_uw_m1 to p_uw_m4 | 8.565, 6.359, 4.384, 3.189 |
| power_pct | 100.34% |
| Time | 9 min 51 s of wall time, 587 s of CPU time |

d_cosim printed one warning, "output scheduled with impossible delay (-9.02e-09) at 1.002e-08", when
the logic's outputs left their unknown start values as RUN first reached it. It did not stop the run,
and the outputs were at the rails when the first trial started.

With OV and SLEEP on the wrapper (`.subckt mppt CLK RUN CMP OV TEST TSENSE MSEL1 MSEL0 SER1 SER2 SER3
SNS RST TST STOP SLEEP VLOG VSS`, SLEEP on the net `sleep_log` and not yet shifted), the same bench was
run with `signoff sim signoff/foyerpump.toml tracking --corner tt --at voc=2.0`, which ran both buffer
voltages side by side (8 min 18 s of wall time, 15 min 35 s of CPU time):

| Figure | VBUF 1.8 V | VBUF 1.6 V |
|---|---|---|
| unknown_outputs | 0 | 0 |
| m_settled | 1, STOP low | 1, STOP low |
| p_hold_uw | 8.557 | 8.474 |
| p_uw_m1 to p_uw_m4 | 8.524, 6.340, 4.372, 3.165 | 8.437, 6.032, 4.142, 3.012 |
| power_pct | 100.38% | 100.44% |

The same d_cosim warning appeared once.

## Mutants

`tools/logic_mutants.py` makes single edits of `rtl/mppt.sv`, each in a copy, and runs the judged
bench and the RTL reset test on it. It first checks that the unchanged RTL passes both. The table is
from `python3 tools/logic_mutants.py --jobs 2` on the RTL with OV and SLEEP and the benches with the
sleep cases (45 mutants, 6 min 29 s of wall time on two cores). A mutant is caught where a figure is
above 0.

| Mutant | Edit | logic_bench failures | logic_reset unknown outputs |
|---|---|---|---|
| held_no_reset | `held` has no reset value | 1 | 10653 |
| stopped_no_reset | `stopped` has no reset value | 0 | 0 |
| found_no_reset | `found` has no reset value | 0 | 0 |
| test_no_state_change | TEST does not move the state | 4768 | 0 |
| test_no_search_restart | leaving test mode starts no search | 221 | 0 |
| tie_keeps_higher_m | a tie keeps the higher M | 2 | 0 |
| one_flop_synchroniser | the trip is taken from the first synchroniser flop | 24 | 0 |
| stop_ignores_last_trial | STOP ignores a trip in the last trial | 2 | 0 |
| trip_on_level | a trial trips on CMP's level | 7 | 0 |
| trip_before_release | rises in the first two counts are taken | 2 | 0 |
| trip_at_release_sample | a rise into the release edge's sample counts | 2 | 0 |
| cap_one_short | the cap at 31 | 28 | 0 |
| settle_one_short | 15 settling cycles | 65 | 0 |
| count_from_zero | the count starts at 0 | 113 | 0 |
| frame_one_short | a 1023-cycle frame | 41 | 0 |
| no_trip_resets_m | a search with no trip sets M = 2 | 2 | 0 |
| best_is_last_trip | the last trial that trips wins | 29 | 0 |
| found_not_cleared | `found` is not cleared at a search start | 86 | 0 |
| trial_not_cleared_by_test | TEST does not clear the trial | 0 | 0 |
| frame_not_cleared_after_test | the frame does not restart after test mode | 1 | 0 |
| links_swapped | two series links swapped | 3100 | 0 |
| tsense_ignored | SNS low in test mode | 52 | 0 |
| tst_without_test | TST follows TSENSE outside test mode | 127 | 0 |
| integrator_free_in_hold | the integrator is released in the hold and in test mode | 3542 | 0 |
| release_a_cycle_late | RST decoded from the present state | 28 | 0 |
| stop_in_search | STOP high in the search after a search with no trip | 975 | 0 |
| msel_unsynchronised | MSEL taken straight from the pins | 2 | 0 |
| test_one_flop | TEST taken from the first synchroniser flop | 6 | 0 |
| msel_ignored | test mode forces M = 1 | 3178 | 0 |
| first_trial_never_better | the first trip does not count | 4699 | 0 |
| ov_sync_no_reset | `ov_sync` has no reset value | 0 | 6658 |
| ov_seen_no_reset | `ov_seen` has no reset value | 0 | 0 |
| sleep_no_reset | SLEEP has no reset value | 28050 | 22 |
| ov_ignored | OV never spoils a search | 12 | 0 |
| ov_last_sample_ignored | the synchronised OV of the search's last edge is not counted | 12 | 0 |
| ov_one_flop | OV taken from the first synchroniser flop | 2 | 0 |
| ov_unsynchronised | OV taken straight from the pin | 2 | 0 |
| ov_in_hold_counts | OV counts in the hold and in test mode too | 0 | 0 |
| ov_settling_ignored | OV counts in the counting cycles only | 6 | 0 |
| ov_seen_not_cleared | `ov_seen` is not cleared at a search start | 11 | 0 |
| ov_keeps_stop | a search spoiled by OV keeps the last STOP | 8 | 0 |
| sleep_never | SLEEP never rises | 120 | 0 |
| sleep_in_search | SLEEP high in the search after a search with no trip | 975 | 0 |
| sleep_a_cycle_late | SLEEP follows STOP a cycle late | 20 | 0 |
| sleep_ignores_ov | SLEEP rises after a search spoiled by OV | 9 | 0 |

In an earlier run of the first 30, before the directed cases held the exact latency of each test
pin, TSENSE without TEST, the frame after test mode and a first search with no trip,
frame_not_cleared_after_test, tst_without_test, msel_unsynchronised and test_one_flop escaped, and
only the reset test caught held_no_reset. Those cases were added for them.

Five mutants escape every bench, because they change nothing at the outputs in any sequence:

| Mutant | Why it escapes |
|---|---|
| stopped_no_reset | `stopped` is written at the end of the first search, and STOP stays low until then, because the first search starts on the first edge after reset |
| found_no_reset | `found` is cleared on the first edge after reset, where the first search starts |
| ov_seen_no_reset | `ov_seen` is cleared on the same edge as `found` |
| trial_not_cleared_by_test | leaving test mode clears the trial anyway |
| ov_in_hold_counts | `ov_seen` is cleared where each search starts and read only where it ends, so an OV sample from the hold or from test mode never reaches a decision |

The planted fault `tests/faults/search_keeps_slowest.patch` (the search keeps the highest count) was
regenerated against this RTL with the same slip, and the testbench catches it (`tests/test_logic.py`).
