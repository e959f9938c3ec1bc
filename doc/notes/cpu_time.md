# Simulation time of the whole circuit

The plan allowed well under 0.2 s of CPU for each clock cycle of the whole-circuit deck, so that the
longest bench (tracking) would cost about a CPU-minute. The first whole circuit misses that by a factor
of six or more, and CI is slower than its 30-minute aim as a result. The whole of `.ci/run` on a clean
clone with an empty HOME took 39 min 41 s of wall time and 176 CPU-minutes on 8 cores (the project
tests, the whole `signoff run` with its mismatch samples, and both planted faults).

## Figures

| Run | Cycles | CPU | Per cycle |
|---|---|---|---|
| Plain ngspice, one thread, first 1.5 ms of the tracking deck at tt (ramp and first trials), TSTEP 2 us | 90 | 72 s | 0.80 s |
| The same with TSTEP 100 ns | 90 | 68 s on two threads | 0.75 s |
| `signoff run`, tracking deck at tt, ss_cold and ff_hot, TSTEP 1 us, wall time of one run | 432 | 550 to 583 s | 1.3 s |
| pump_eff alone (pump_core with its first sense section, 133 MOSFETs), during the block's design | 42 | 4.6 s | 0.11 s |
| `signoff sim` tracking at tt, Voc 2.0 V, schematic pump_core, on a loaded machine | 432 | 1147 s | 2.65 s |
| The same with the extracted pump_core | 432 | 1333 s | 3.09 s |
| Plain ngspice, first 1.5 ms of the tracking deck at tt, three designs side by side (before the sense bias, with and without the input reservoir, and as built) on a machine with a load of about 11 | 90 | 494 to 562 s of analysis time, each process getting about half a core | about 2.8 s of CPU |

The three designs in that side-by-side run cost the same within 14%, so neither the input
reservoir nor the sense bias explains why a cycle costs two to three times what it did in the first
CI run. The machine's load most likely does: the decks got about half a core each while more than
eight simulations shared the eight cores. The same deck was not timed again on an idle machine.

## Where the time goes

In the 1.5 ms run the time points gather at the clock edges: about 110 points fall in the 3 to 30 ns
after each edge, and only about 15 lie in the rest of each half cycle. That window is the pump's
phase generator and drivers, whose end detectors use long-channel inverters and whose non-overlap gap
is 3 to 6 ns. With about 340 MOSFETs in the whole circuit, each point costs about 3 ms. Removing the
logic's load inverter, slowing the bridges' edges or delaying the co-simulation changed the count by
under 7%. A looser reltol (2e-3) saved 25% and is not used, because the power figures rest on
averages of currents of a few uA.

## What follows

The tracking deck runs one transient of 432 cycles (ramp, search, hold and four forced-M windows)
instead of the plan's six transients of about 1,600 cycles.

The controller deck used to cover a whole frame (about 1,100 cycles) and was the longest run. It now
stops 256 cycles after the start of its averaging window, past the whole search and 64 cycles into
the hold, and sums the frame from three parts: the charge over that run, the hold current of its last
48 cycles for the rest of the hold, and the current of the first trial's settling for the next
search's first cycles, which fall inside the frame. The hold is periodic with the clock, so the sum
equals the frame average as long as the search ends before the hold window starts, which the deck
checks. `tests/test_controller_measure.py` checks the sums on known currents. At tt it gave 0.2995 uA
(search 0.89 to 2.59 ms, hold 0.287 uA; `signoff sim signoff/foyerpump.toml controller --corner tt`,
extracted pump_core) and took 33 minutes of wall time on a machine shared with a whole CI run. The
whole-frame run is kept as `make controller-frame`, which prints the direct average
(current_frame_ua) beside the sum. It was started once and stopped unfinished after 33 minutes,
because CI needed the cores. A later whole-frame run (`make controller-frame`, tt, schematic blocks
with the extracted pump_core, 1,098 cycles, about 50 minutes of wall time with the machine otherwise
idle) gave analog_ua 0.18052 uA from the sums against analog_frame_ua 0.18038 uA averaged directly
over the frame (0.08% apart), and current_ua 0.282 uA against current_frame_ua 0.2818 uA with the
logic's 0.1014 uA added.

The start-up deck stops at 6.5 ms (390 cycles), after RUN, the first search and two OV cycles, instead
of a whole frame after RUN (22 ms, about 1,300 cycles). At tt it took 13 min 29 s of CPU
(`time signoff sim signoff/foyerpump.toml startup --corner tt`, schematic), about 2.1 s a cycle with
the quiet part before EN included, on a machine that other simulations shared. The 22 ms run is kept
as `make startup-frame`, outside CI, and took 36 minutes of wall time at tt on the same machine.

## The clean-clone CI run with the extracted core

The whole of `.ci/run` on a clean clone with an empty HOME took about 100 minutes on 8 cores, against
the 60-minute limit and the 30-minute aim, and the item stays on the pending list. The specification's
runs took 76 minutes and the planted faults the rest. The six tracking runs at every corner took 38
to 40 minutes each while other simulations shared the machine, the four tracking runs of the
project's own rows 24 minutes each with four running, and the controller deck 29 minutes. Fourteen
tracking runs of 432 cycles (twelve for rows, two for the wrong-M fault) set the time. Shorter
forced-M windows in the tracking deck, or test-mode runs that share one transient for several rows,
are the next things to try.

## The clean-clone CI run with the model and the flow

The tracking deck now runs 384 cycles instead of 432 (forced-M windows of 24 cycles, 12 averaged), and
the wrong-M search fault is aimed at the logic's own bench in Icarus instead of two whole-circuit
tracking runs. The whole of `.ci/run` on a clean clone with an empty HOME (commit 443f9ee) then took
68 minutes on 8 cores: 4 minutes of flow and tests, 60 minutes for the specification's runs (the model
bench, the flow and logic benches included) and 5 minutes for the four planted faults. That is still
over the 60-minute limit, and the item stays on the pending list. The whole-circuit runs set the time:
ten tracking runs, three start-up runs and the controller run, each 15 to 25 minutes of wall time on the
loaded machine.

## One thread a run

The decks of the whole circuit (tracking, start-up, controller, tester) and the model bench's decks
set no thread count, and this ngspice is built with OpenMP, whose default is two threads a run. With
eight runs side by side, sixteen threads then shared the eight cores. The first 1.2 ms of the tracking
deck at tt (extracted core, taken from the CI run of commit 443f9ee, measurements left out), run with
plain ngspice on an otherwise idle machine, one set after the other:

| Runs side by side | Threads a run | Wall time of each run | Runs per 100 s |
|---|---|---|---|
| 1 | 1 | 104 s | 0.96 |
| 2 | 2 | 90 to 91 s (user time twice that) | 2.2 |
| 4 | 1 | 145 to 155 s | 2.7 |
| 6 | 2 | 225 to 255 s | 2.5 |
| 8 | 2 | 380 to 413 s | 2.1 |
| 8 | 1 | 200 to 206 s | 3.9 |

The configurations' [spice] options now set num_threads=1 for every run, and the seven decks that set
it themselves no longer do. The whole tracking deck at tt gave the same figures with one thread as the
CI run gave with two (power_pct 100.251, p_uw_m1 8.57252), and the model bench at tt the same
model_agreement (1.081%) and model_net_power (82.398%).

The short runs above promised nearly twice the work from eight runs side by side, but the whole CI run
did not follow them. `.ci/run` on a clean clone with an empty HOME at commit 7a7f1ef (one thread a run)
took 69 minutes on 8 cores, against 68 at commit 443f9ee (two): the specification's runs took 3648 s
against 3627 s, the tracking runs of the first wave 26.5 to 27.5 minutes each against 23.5 to 25.5, and
the four tracking runs of the project's own rows started 39 minutes into the runs, as before. The sets
in the table ran one after the other over about half an hour and were not repeated, so the machine's
speed may have moved between them; the table is kept as measured, and the thread count stays at one
because one thread a run is the project's rule. What both agree on is that eight runs side by side
each take about twice as long as a run alone (203 against 104 s above), so the eight cores do about
four runs' work, and fewer jobs do less.

KLU in place of ngspice's own sparse solver (`.option klu`) ran the whole tracking deck at tt in 837 s
against 893 s (6%; 13% on the first 1.2 ms), with the same figures to five digits, and is not used:
the gain is small, and the regulator's and the sensor's AC benches were not run with it.

## Room in the tracking deck

To see whether the tracking deck can lose cycles, the signoff deck of the CI run at commit 7a7f1ef (tt,
extracted core) was run with plain ngspice, with KLU, at four operating points, with three more
measurements: the end of the search (SNS falling) and the power of each forced-M window over cycles 4
to 16, 8 to 16 and 16 to 24 of its 24 (the row averages cycles 12 to 24). The figures of the rows came
out as in CI.

| vdd, Voc | Search ends (cycle) | Forced M = 1: cycles 8 to 16 / 16 to 24 | Forced M = 2: 8 to 16 / 16 to 24 |
|---|---|---|---|
| 1.8 V, 1.0 V | 238.5 | -0.473 / -0.314 uW | 0.884 / 0.928 uW |
| 1.6 V, 1.2 V | 200.5 | 2.014 / 2.175 uW | 2.176 / 2.198 uW |
| 1.8 V, 1.2 V | 205.5 | 1.297 / 1.452 uW | 1.959 / 2.026 uW |
| 1.8 V, 2.0 V | 155.5 | 8.539 / 8.551 uW | 6.398 / 6.345 uW |

The hold window starts at cycle 264.25, 26 cycles after the longest search. The forced-M windows
cannot be shortened: after a change of M the power still moves by 0.8% (M = 2 at Voc 2.0 V) to 12%
(M = 1 at Voc 1.2 V) between cycles 8 to 16 and 16 to 24, and more at Voc 1.0 V, where M = 1 delivers
below zero (M = 1 at Voc 1.2 V reads 1.438 uW over cycles 12 to 24 and 1.452 uW over 16 to 24). The
best M, which the row divides by, reads within 0.3% of its cycles 16 to 24 over cycles 12 to 24 at all
four points. A test mode that starts a fixed number of cycles after SNS falls, instead of at a fixed
time, would save about 84 cycles (22%) at Voc 2.0 V and 34 cycles at Voc 1.2 V, but almost nothing at
Voc 1.0 V, whose runs together with those at Voc 1.2 V set the length of CI's waves; it is not built.

## What the limit asks of the work

In the CI run at commit 7a7f1ef, the runs of the specification add up to 404 minutes of wall time
(each run from its deck's writing to its log's last line, taken from the run folders): the ten tracking
runs 245, the 26 tester runs 65, the three start-up runs 60, the controller run 19, the model bench 10
and everything else under 6. Eight at a time, that is 50.5 minutes even if no core ever waited, and
the flow, the project's tests and the planted faults add about 9, so the run as it stands cannot come
in under 60 minutes by ordering alone: the work itself must shrink by a fifth or more, most of it in
the tracking deck (61% of the work).

## Cost of each row

The whole of `.ci/run` on a clean clone with an empty HOME, with pump_core redrawn, the sensor and
the comparator drawn, the logic's outputs registered and the model's new runs, took 31 min 36 s of
wall time and 168.5 CPU-minutes of user time (`/usr/bin/time -v`) on an otherwise idle 8-core
machine. That is within the 60-minute limit and the budget of about 180 CPU-minutes that two cores
finish in CI's 120 minutes, with 11.5 CPU-minutes of room. The whole-circuit configuration's rows
took 1,412 s of wall time and its planted faults 309 s.

Each run's cost below is its span from the deck's writing to its log's last line in that run's
folders. With one ngspice thread a run and at most eight runs on eight cores this is close to its
CPU time. Runs that serve several rows are counted once, against the first row.

| Rows | Bench and runs | CPU-minutes |
|---|---|---|
| tracking_typical, tracking at tt, tracking_reset | tracking, tt at Voc 1.2 and 2.0 V | 18.6 |
| tracking at ss_cold and ff_hot | tracking, 4 runs | 37.9 |
| tracking_low_buffer | tracking, tt at VBUF 1.6 V, 2 runs | 18.1 |
| tracking_bottom_voc | tracking, tt at Voc 1.0 V | 8.9 |
| tracking_mid_voc | tracking, tt at Voc 1.5 V | 8.8 |
| startup_enable, startup_reach | startup, 3 corners | 20.6 |
| tester_copy, tester_copy_mismatch | tester, 6 corner runs and 20 mismatch samples, M = 1 to 4 in one transient each | 25.5 |
| model_agreement, model_net_power, model_window_tracking, model_copy_agreement | model, 3 corners | 8.0 |
| controller_current | controller, tt | 7.2 |
| regulation_vout, regulation_mismatch, regulation_phase_margin | regulation, 26 runs | 2.4 |
| pump_efficiency | pump_eff, 3 corners | 0.7 |
| enable_mismatch, release_window, release_mismatch, enable_fast_ramp | enable_trip, 13 runs | 0.5 |
| sensor_phase_margin, bias_startup, logic_bench, logic_reset, flow rows | sensor_loop, bias_start, logic, flow | 0.3 |
| integrator_first_size (fault) | model bench of a patched copy, 3 corners | about 8 |
| output_switch_wrong_phase, search_keeps_slowest (faults) | pump_eff and logic of patched copies | about 1 |
| pump_core, sensor and comparator configurations | DRC, LVS, extraction and their rows | about 1.5 |
| flow and project tests | `make flow`, pytest (198 tests) | about 4 |

The model bench's new runs (the copy deck at Voc 1.0 and 2.0 V and the whole Voc sweep) raised its
cost from about 1.6 to 2.7 CPU-minutes a corner. The drawn sensor and comparator added about 7% to a
whole-circuit run in a side-by-side comparison on a loaded machine (tracking at tt, Voc 2.0 V, 617 s
against 577 s of CPU). The ten tracking runs still take 58% of the work, so a new whole-circuit
row costs about 9 CPU-minutes for each corner, and the sleep rows must share one transient.

## KLU on the whole-circuit decks

KLU was tried again on the deck of CI's costliest row, with the drawn sensor and comparator and the
extracted pump_core. Two copies of the project at commit cece5e0 ran side by side on the same
machine, which helpers' simulations also loaded, one with `.option klu` added to the deck:

| Run | Without KLU | With KLU | Figures |
|---|---|---|---|
| `signoff sim signoff/foyerpump.toml tracking --corner tt --at voc=1.2` (Voc 1.2 V at VBUF 1.8 and 1.6 V, two runs) | 995 s of user time | 785 s | the same to four or five digits (power_pct 101.179, trial counts within 0.004 cycles) |
| `signoff sim signoff/foyerpump.toml tester --corner tt --samples 0` (Voc 1.2 and 2.0 V) | 103 s | 79 s | the same (copy_error_pct 0.458 and 0.153) |

That is 21 to 24% less CPU, against 6% in the earlier trial on an idle machine. The transient decks of
the whole circuit (tracking, start-up, controller, sleep, sleep entry and the search above OV) and the
tester now set `.option klu`. The AC benches of the regulator and the sensor keep ngspice's own solver.

Gear integration was tried on the same deck, because the first wake block lost its latch state at a
clock edge when the step limit was 1 us (the sleep note). `signoff sim signoff/foyerpump.toml tracking
--corner tt --at voc=1.2 --at vdd=1.8` with `.option klu method=gear` took 1,766 s of user time for its
one run, about four times the trapezoidal run with KLU, and read power_pct 100.749 against 101.179.
The whole-circuit decks keep the trapezoidal method.

## The clean-clone CI run with KLU and the wake block's rows

`.ci/run` on a clean clone with an empty HOME at commit bd485b5 took 34 min 24 s of wall time and
173.9 CPU-minutes of user time (`/usr/bin/time -v`) on an 8-core machine, within the 60-minute limit
and the budget of about 180 CPU-minutes. The whole circuit's configuration spent 1,279 s on its rows
and 526 s on its four planted faults. Against the run at commit d0d19d0 (168.5 CPU-minutes), KLU on
the whole-circuit decks and the tester took off more than the new runs added:

| Rows | Bench and runs | CPU-minutes |
|---|---|---|
| wake_voc, wake_voc_mismatch | wake_trip, 3 corners and 10 samples at tt, about 20 to 25 s each | 5.4 |
| (model parameters) | the model bench's sleep deck and its run of wake_trip, 3 corners, about 40 to 70 s and 21 to 25 s each | 4.2 |
| wake_inputs_swapped (fault) | wake_trip of a patched copy | under 0.5 |
| integrator_first_size (fault) | the model bench of a patched copy now also runs the two sleep decks | about 4 more |

The sleep rows of the whole circuit are not in CI yet. On the top with the wake block wired in, one
sleep-entry run took 131 s at tt and one above-OV run 402 s (both with other simulations sharing
the machine), and the tracking deck ran past 17 minutes of CPU at tt without finishing (wake note), so
the wake block's cost in the whole-circuit decks must be understood before those rows can land.

## The wake block in the whole circuit

On the first 1.2 ms of the tracking deck at tt (Voc 2.0 V, plain ngspice with the signoff deck's
options, one thread each, six side by side), the top without the wake block took 91 s of CPU, with
the whole wake block 263 s, without its divider 151 s and without both counters 108 s, with time-point
and iteration counts within 3% of one another: the cost grows with the devices, and the counters'
578 MOSFETs outnumber the rest of the circuit. Device bypass cut the whole tracking deck by 12% (433
against 490 s) but moved p_uw_m1 by 0.5% and is not used. The whole-circuit decks that judge the
search, the start-up and the wake therefore carry the counters' event-driven view, and only the sleep
entry deck, which judges the current asleep, carries the transistor counters.

The tracking deck's hold window now starts 24 cycles before t_test = 232.25 cycles at Voc 1.9 V and
above, 264.25 from 1.1 V and 288.25 below, instead of 288.25 everywhere; the forced-M windows follow.
The tracking_search_margin rows hold the window at least 12 cycles after the search's end (29.7 to 63.7
cycles at tt, 30.7 at ss_cold and Voc 2.0 V in the runs of the wake note).

| Run (schematic blocks, extracted pump_core, tt unless named) | CPU |
|---|---|
| tracking, Voc 2.0 V at ss_cold, with the wake block and the shorter hold | 422 s |
| tracking, Voc 1.2 V at VBUF 1.8 and 1.6 V | 931 s for the two |
| tracking, Voc 1.5 V | 458 s |
| startup, Voc 2.0 V | 360 s |
| sleep (one transient for sleep_wakes, wake_tracking, wake_release and wake_reset) | 771 s |
| sleep_entry at tt, ss_cold and ff_hot, transistor counters, chgtol=1e-16 | 944 s for the three |
| ov_hold | 170 s |
| wake_trip, one corner, transistor counters | about 20 s |

These ran alongside one another on the 8-core machine, so each is the run's user time on a shared
machine. The CI run that carries them is below.

The clean-clone CI run at commit 50d7e64 (t_test 216.25 cycles at Voc 1.9 V and above) failed
tracking_search_margin at ff_hot and Voc 2.0 V: the hold window started 5.7 cycles after the search's
end (the other five points 21.7 to 44.7 cycles). The deck now starts the hold 16 cycles later at that
Voc; the run below reads 54.7 cycles there, and 19.7 cycles at its lowest (ss_cold, Voc 1.2 V).

## The clean-clone CI run with the release rows

`.ci/run` on a clean clone with an empty HOME at commit e77131c exited 0 after 70 min 17 s of wall
time and 320.7 CPU-minutes of user time (`/usr/bin/time -v`, 19,239 s; 460% of a core on average) on
the 8-core machine, with nothing else running on it. That is over the 60-minute limit and nearly
twice the budget of about 180 CPU-minutes; two cores would need about 160 minutes, more than CI's
120. pump_core, the sensor and the comparator each ended SIGNOFF PASS; the whole circuit ended
SIGNOFF OPEN, with 46 of 48 spec items met (model_copy_agreement and sleep_current open and
pending) in 2,852 s and all 5 planted faults caught in 1,010 s. No clean-clone run between commit
bd485b5 (173.9 CPU-minutes) and this one was timed, so the sleep rows that landed in between are
counted here for the first time.

signoff does not report each run's CPU. The table gives each run folder's time from its deck's
start to its log's last write, which on this run, with every process single-threaded and at most
eight side by side, is close to the run's CPU time:

| Rows | Bench and runs | Seconds |
|---|---|---|
| tracking and its rows at other buffers, Voc and ramps | tracking, 11 runs, 526 to 754 s each | 6,897 |
| sleep_current, sleep_current_corners | sleep_entry, 3 corners, transistor counters, chgtol=1e-16 | 1,839 |
| startup_enable, startup_reach | startup, 3 corners | 1,418 |
| release_vlog | release, 3 corners, 1 ms and 20 us ramps | 1,392 |
| sleep_wakes, wake_tracking, wake_release, wake_reset | sleep, tt, one transient | 1,094 |
| integrator_first_size (fault) | the model bench of a patched copy | 1,010 |
| controller_current | controller, tt | 567 |
| release_vlog_wake, release_wake_rises | release_wake, ss_cold | 362 |
| supply_detector_swapped (fault) | release_wake of a patched copy | 291 |
| sleep_above_ov, stop_above_ov | ov_hold, tt | 231 |
| wake_inputs_swapped (fault) | wake_trip of a patched copy | 171 |

The rows added with the release of the logic's reset cost about 45 CPU-minutes (release 1,392 s,
release_wake 362 s, tracking_fast_ramp 684 s, the supply fault 291 s). Every whole-circuit deck ran
slower than in the table above it (tracking at ss_cold and Voc 2.0 V 556 against 422 s, sleep 1,094
against 771 s, sleep_entry about 610 against 315 s a corner), which this run alone cannot split
between the wake block's added devices and the load of eight runs side by side. A second clean-clone run, at commit 8ea2283 (the two release decks
sharing one include and one more measure window opened after its crossing; no circuit changed), gave
the same verdicts, the same release and sleep figures and all 5 faults caught, in 79 min 47 s and
357.7 CPU-minutes (21,459 s), again with nothing else on the machine: the same work cost 12% more
CPU between two runs. Cutting CI back to
its budget needs the whole-circuit decks' cost itself cut, since the tracking runs alone take 115
CPU-minutes; that is on the pending list (`cpu_time`).

## The clean-clone CI run at commit 0e39562, which did not finish

`.ci/run` on a clean clone with an empty HOME at commit 0e39562 (the supply detector's mend and
release_cell) had run for 115 minutes, and was still running the sleep deck with the planted faults to
come, when it was stopped; CI's own run of that commit passed its 120-minute limit too. Its run
folders give each run's span from its deck's writing to its log's last write:

| Bench | Runs | Seconds in all | Each |
|---|---|---|---|
| tracking | 11 | 16,533 | 1,318 to 1,682 |
| startup | 3 | 3,629 | 1,170 to 1,240 |
| release | 6 | 3,510 | 486 to 778 |
| sleep_entry | 3 | 3,308 | 1,074 to 1,118 |
| tester | 26 | 3,237 | about 125 |
| model | 3 | 2,269 | 727 to 771 |
| wake_trip | 13 | 1,658 | about 127 |
| release_cell | 3 | 1,349 | 423 to 464 |
| controller | 1 | 1,295 | |
| release_wake | 1 | 959 | |
| ov_hold | 1 | 637 | |
| regulation, pump_eff, enable_trip, sensor_loop, bias_start | 48 | 496 | |

That is 38,880 s before the sleep deck (which had run 3 s), against 19,239 s of CPU for the whole of the run at commit
e77131c. The circuit did not make the difference: `signoff sim signoff/foyerpump.toml tracking
--corner tt --at vdd=1.8 --at voc=2.0` (the row's run and the fast-ramp run at tt), on worktrees of
8b9dc02 (before the mend) and 4f173c6 side by side with nothing else running, took 2,600 and 2,659
s of user time, with power_pct 100.3 on both and p_uw_m1 8.5214 against 8.5180 uW. The same deck ran
526 to 754 s a run on eight slots at e77131c and about 1,300 s a run on four today, so this machine
ran the decks about twice as slowly as it did then.

### Step control on the first 0.6 ms of the tracking deck

The first 0.6 ms (36 cycles) of that deck at tt, run alone with plain ngspice from its signoff
folder, took 57 s of analysis: 4,543 accepted and 1,305 rejected time points, 21,720 Newton
iterations, 41.5 s of it in loading the 489 MOSFETs' 2,785 equations. Side by side in sets of four
to six:

| Change | Iterations | Accepted points | Analysis time |
|---|---|---|---|
| none | 21,720 | 4,543 | 73.9 s |
| abstol 1e-11 / 1e-10 | 21,450 / 20,952 | 4,537 / 4,434 | 69.9 / 69.1 s |
| trtol 1 / 10, itl4 6 / 30 | 21,720 | 4,543 | 70.1 to 74.7 s |
| xmu 0.3 / vntol 1e-5 | 21,758 / 21,535 | 4,499 / 4,536 | 76.0 / 76.0 s |
| CLK a tanh edge of the same rise time instead of the pulse | 22,470 | 2,901 | 72.1 s |
| the logic's and the counters' CLK inputs tied low | 21,805 / 22,202 | 4,536 / 4,550 | 71.5 / 73.2 s |
| CLK held low | 2,824 | 735 | 9.5 s |

No option moved the work by more than 4%. The clock's edges set it, and the digital blocks' clock
inputs do not: it is the analog circuit's switching at each edge, about 300 Newton iterations an
edge, which only fewer cycles or fewer whole-circuit runs can cut.

### The order of the runs

signoff started the runs in the order of the rows, eight at a time on the eight cores, the locked
rows first. In that run
the sleep deck (678 cycles, about 2,200 s here) and the three sleep_entry runs started 71 minutes in,
after every other row. Placing the recorded spans on eight slots in that order gives 108 minutes for
the rows; with the project's rows ordered by the cost of the runs they add, longest first, it gives
86. The project's rows now stand in that order. Three more changes aim at the waits that are not rows:

- The planted supply_detector_swapped fault is aimed at release_vlog_cell_ref (three runs of about
  460 s) instead of release_vlog_wake (one of 959 s), expecting the three to run side by side; they
  did not (below).
- The model bench runs its decks that don't feed one another side by side, one ngspice thread each:
  the wake block's two decks, pump_core at each forced M and the copy deck beside the parameter
  decks, and the model's sweep once compiled. `signoff sim signoff/foyerpump.toml model --corner tt`
  took 325 s of wall time and 667 s of user time, and printed every figure and the sweep table as CI
  had; the planted integrator_first_size fault runs this bench at three corners.
- `make test` runs the project's tests beside the sign-off runs instead of before them (250 tests,
  467 s of wall time on their own).

The release deck's runs on the 20 us ramp also stop 1 ms after the ramp's end, at 1.02 ms instead of
2 ms, about half of the 1,995 s that those three runs took (release note).

### The clean-clone CI run at commit 5b214af

`.ci/run` on a clean clone with an empty HOME at commit 5b214af exited 0 after 105 min 35 s of wall
time, with 44,139 s (735.7 CPU-minutes) of user time (`/usr/bin/time -v`), nothing else running on the
machine. pump_core, the sensor and the comparator each ended SIGNOFF PASS; the whole circuit ended
SIGNOFF OPEN with 47 of 49 spec items met (model_copy_agreement and sleep_current open and pending) in
5,079 s and all 5 planted faults caught in 1,111 s. The install, the layouts, the extractions and the
flow took the first 2.6 minutes, and the project's tests (250 passed, 468 s) ran beside the sign-off.

| Part | Wall time | Against the run at 0e39562 |
|---|---|---|
| spec rows | 5,079 s (84.7 min) | 86 minutes placed from its spans in the new order; the last runs ended within 6 minutes of one another, the sleep deck (2,790 s, started 38 minutes in) last |
| planted faults | 1,111 s | not reached there |
| supply_detector_swapped | 1,109 s | signoff runs each fault's rows with `-j 1` (the fault's command line in its folder), so release_cell's three corners shared one job |
| integrator_first_size | 1,050 s | the model bench at three corners one after another, 421, 328 and 301 s with its decks side by side; 727 to 771 s a corner among the rows at 0e39562 |

Against the run at 8ea2283 (79 min 47 s, 357.7 CPU-minutes) the same decks cost about twice the CPU,
as the side-by-side tracking runs above showed for this machine today, so the CPU figure says little
about the project itself; the wall time came down from past 120 minutes to 105.6 by the order of the
rows, the model bench's side-by-side decks and the project's tests beside the sign-off. It is still
over the 60-minute limit and far over the budget of about 180 CPU-minutes, and cpu_time stays on the
pending list: on a machine this slow, only fewer whole-circuit cycles bring it back (a shorter cell
ramp in the tracking and sleep-entry decks, which precedes the search in all fourteen of their runs,
is the next thing to try).

