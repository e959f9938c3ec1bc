# Real-number model

The model is a cycle-by-cycle charge model of pump_core, the sensor and the comparator, written in
SystemVerilog for Icarus (`model/foyerpump_model.sv`). It instantiates the search logic
`rtl/mppt.sv` unchanged and clocks it with the same clock, so the model and the logic can never
differ. Every parameter comes from a short block simulation at the corner, made by the model bench
(`benches/model_bench.py`), and the same bench compares the model with pump_core on transistors at
each forced M.

## Interface

`foyerpump_model` reads its parameters at time 0 from the file named by `+model_params=PATH`, one
`name value` a line in SI units with `#` comments. `+vbuf=V` overrides the buffer voltage. A missing
file, a missing, repeated or garbled parameter, or a value that is not a finite number stops the run
with `$fatal`.

| Port | Direction | Type | Function |
|---|---|---|---|
| clk, run, ov, test, tsense, msel[1:0] | in | logic | as on the logic's pins; run is EN and RUN together, and ov also halts the pump |
| voc | in | real | TEG open-circuit voltage, V |
| ser[3:1], sns, rst_int, tst, stop, sleep | out | logic | the search logic's outputs |
| slp | out | logic | the wake block's latch, high while asleep |
| cmp | out | logic | comparator output |
| vin | out | real | mean of VIN over the last clock cycle, V |
| iout | out | real | mean current into VBUF over the last clock cycle, drivers' charge taken off, A |
| ipad | out | real | mean copy current into the pad over the last cycle while TST is high, else 0, A |

`vin`, `iout` and `ipad` change at the rising clock edge that ends the cycle, so a testbench should
sample them a little after that edge. The model works out each phase at its start with the length
that the same phase had in the last cycle, so it does nothing until it has seen one whole clock
period. The variable `control_current` (not a port) holds the controller's current over the last
cycle.

## Pump

CLK high is phase 1. Capacitor i sits in group 1 + (number of series links below it), and the
capacitors of a group are in parallel in phase 2, which gives the ladders of the pump_core note
(M = 1: one group of four, M = 2: two of two, M = 3: 1, 2, 1, M = 4: four of one). Each phase
settles fully, because the switch time constants (tens of ns) are far below the 8.3 us phase, so the
model follows the slow-switching limit exactly and adds the switches as the drop of the current
that still flows at the end of each phase.

**Phase 1.** Every top plate is on VIN and every bottom plate on VSS. The reservoir C_in, the four
flying capacitors and the top plates' strays first share their charge, which gives V0, and the TEG
then charges the node C1 = C_in + sum(C_fly + C_top,i) for the phase length t:

    V_end = Voc - (Voc - V0) exp(-t / (R_teg C1))
    v_i = V_end - (Voc - V_end) / R_teg * (C_fly / C1) * R_phase1(M)

The bottom plates' strays are discharged to VSS, and that charge is lost.

**Phase 2.** The groups are stacked on VIN and the top drives VBUF. For a trial value x of VIN at
the end of the phase, the TEG has delivered q_TEG = C2 (Voc - x)(exp(t / (R_teg C2)) - 1) into VIN,
with C2 = C_in + C_string + (strays of the first group's bottom plates) and
C_string = 1 / sum_k 1/(n_k C_fly). The charge through group k is what enters it from below, less what
the strays of each node between groups take (a top plate from its phase-1 voltage, a bottom plate
from 0 V), and each group's voltage falls by that charge over n_k C_fly. The top of the stack must
then meet

    x + sum_k v_k,end - i_end R_phase2(M) = VBUF + (SNS ? drop(i_end) : 0)
    i_end = C_string / C2 * (Voc - x) / R_teg

Every term is linear in x, so two evaluations give the solution. The charge into VBUF is the charge
through the top group less what lifts that group's top-plate strays (mostly T4) from their phase-1
voltage, and the drivers' charge q_drive(M) is taken off once a cycle. With STOP, OV or SLP high every switch
is open, the drivers are idle and the TEG charges C_in alone.

With ideal switches, no strays and no reservoir, the model gives 5.494, 4.180, 3.044 and 2.369 uA at
Voc 2.0 V and 1.498, 1.792, 1.473 and 1.214 uA at 1.2 V, which are the periodic steady-state figures
of the plan's pump budget (tests/test_model.py holds this at 1%).

## Sensor and comparator

While SNS is high the output leaves T4 through the sense array, which drops more than the output
switch. The array's units run in weak inversion with the drop as their VSD, so the current is
i = 1 uA exp((drop - drop_1ua) / drop_slope) (1 - exp(-drop / Vt)), and the model solves it for the drop
by bisection at the mean current of the last phase 2. The replica's share, copy_ratio times the charge out of T4,
leaves the buffer's path. With TST low and RST low it charges C_int, spread evenly over phase 2, and
CMP rises t_comparator after VINT crosses VREF (the rise is kept within the cycle). With TST high the
copy goes to `ipad` instead. RST, TST or SNS low resets VINT at the next phase 2.

## Wake block

The model holds the wake block's behaviour as the circuit will have it. SLEEP sets a latch (`slp`)
1 ns after it rises, and only while the logic is out of reset and TEST is low. While the latch is
set, the pump is halted, so VIN rises to Voc through the TEG within a few microseconds, the logic is
held in reset with its clock stopped, and the controller current is i_sleep instead of the awake
controller and sensor currents.

| Clears the latch | When | Wake cause |
|---|---|---|
| VIN above v_wake | checked at each rising clock edge while asleep | WAKE_VIN |
| 65,536 clock cycles asleep | the divider of CLK, about 1.1 s | WAKE_PERIODIC |
| run low | at once, and the latch cannot set while the logic is in reset | WAKE_EN |
| TEST high | at once, and TEST high also blocks the latch | WAKE_TEST |

After a wake by VIN, by the divider or by TEST, the logic stays in reset for wake_delay_cycles more
falling clock edges, the wake block's READY delay, and so leaves reset in the hold state at M = 2
and starts its search three edges later. The pump runs at M = 2 meanwhile. After run low the delay
is skipped, because RUN itself times the release there, and the logic's start-up is therefore as
before. The variables `wake_cause` and `wakes` record the last wake and the number of wakes.
The circuit also holds the release until VLOG has passed 1.35 V (wake note). The model's regulator
has no start-up, so it leaves that condition out: in the release runs (release note) the release
came at RUN at power-up wherever the cell ramped over 1 ms, and 32.5 cycles after the Voc step
after a short sleep at ss_cold, which READY's delay sets. On a cell put in place in 20 us the
circuit releases the logic 0.09 to 0.21 ms after the ramp began (release_cell, ff_hot to ss_cold),
once VLOG is up, where the model releases it at RUN's rise. The model's own runs raise RUN four
cycles in with the cell already at its voltage, so none of them times that interval.

## Parameters

The bench writes `model_params.txt` in its run folder, and `make model` copies the tt file to
`tests/cases/model_params_tt.txt`. Each deck is in `benches/model/` and includes the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so pump_core is its merged extraction and the other blocks
their schematics. `pump_core_probe` is pump_core with its four flying capacitors taken out and its
plates brought out as ports, which the bench writes from the netlist.

| Parameter | Meaning | Source | tt |
|---|---|---|---|
| vbuf | buffer voltage | corner's vdd | 1.8 V |
| r_teg, vref | TEG resistance, reference | specification | 100 kOhm, 1.2 V |
| c_fly | each flying capacitor | strays.sp, AC of the MIM devices as extracted, plus the extracted top-to-bottom coupling | 176.1 pF |
| c_in | VIN to ground, reservoir included | strays.sp, AC of the halted probe core at 100 kHz | 21.8 pF |
| c_top1..4, c_bottom1..4 | each plate's stray | strays.sp, every plate and VIN held at mid swing and moved together | 0.18 to 0.21 pF (T4 1.56 pF), 1.25 to 1.27 pF |
| c_int | integrator | strays.sp, AC of the sensor's MIM | 3.02 pF |
| r_phase1_m1..4 | one capacitor's phase-1 path | switches.sp, DC sweep of 2 to 10 uA into VIN, CLK held high, capacitors as sources at VBUF/(M+1) | 268, 222, 216, 214 Ohm |
| r_phase2_m1..4 | the stack's path in phase 2 | switches.sp, the same with CLK held low | 0.81, 1.46, 1.39, 2.36 kOhm |
| drop_1ua, drop_slope | trial drop law | trial.sp, phase 2 held at M = 1, 0.5 to 8 uA forced with and without SNS, sensor and bias on; each current divided by its triode factor before the log fit | 79 mV, 35 mV per e-fold |
| v_thermal | kT/q in the triode factor | the corner's temperature | 25.9 mV |
| copy_ratio | pad current over T4 current | trial.sp, TST high into a 0.9 V tester source | 0.00998 (0.00993 to 0.01011) |
| i_sensor_on | sensor supply while SNS is high, the reference on a supply of its own | trial.sp | 122 nA |
| q_drive_m1..4 | drivers' charge a cycle from VBUF | drivers.sp, an idle core for each M with VIN at VBUF/(M+1), SNS high and SGATE at VBUF, cycles 7 to 14 | 3.07, 3.27, 3.49, 3.68 pC |
| i_controller | bias, unloaded ldo, comparator, start-up detector and seven level shifters, plus the logic's share from the post-route power report | controller.sp, 450 us transient, and the report (101 nA at tt) | 269 nA |
| i_sensor_idle | sensor with SNS low | controller.sp | 0.03 nA |
| t_comparator | VREF crossing to CMP on a 4 mV/us ramp | controller.sp | 1.27 us |
| v_wake | VIN at which the wake comparator clears the latch | the wake block's own bench (benches/wake_trip.sp), whose `wake_v` the bench reads as v_wake | 1.102 V |
| i_sleep | controller current from the cell while asleep | sleep.sp, every block asleep on its own meter with the transistor wake counters, averaged over 16 cycles from 22 cycles after the sleep request | 63.3 nA |
| wake_delay_cycles | the READY delay after a wake | the wake block's design, fixed in the bench | 32 |

The bench fails when `benches/model/sleep.sp` is missing, before any deck runs, and when the two
logs lack either figure, print one twice, or give one that is not a number or lies outside 0.5 to
2.0 V or 0.1 nA to 1 uA. The wake_voc row judges V_wake itself. V_wake comes from the wake block's
own bench because the deck of every block asleep read the latch cleared near VIN 0.81 V on a ramp
from 0.5 V, against 1.10 V on the block's bench from the same start (wake note). The tt figures in the
table are from `make model-sweep` on the commit that first wired this in.

No parameter deck contains the figure that the model is judged on: none runs the loaded pump with
its capacitors at Voc 2.0 V.

## Bench

`signoff sim signoff/foyerpump.toml model --corner CORNER --at voc=2.0 --out build/model_CORNER`
runs the parameter decks, compiles the model, runs it at Voc 2.0 V (each M forced in test mode with
TSENSE low for 200 cycles and averaged over 12, then the search, skipping the first frame and
averaging the next whole frame), runs pump_core on transistors with each M forced (`pump_power.sp`,
as pump_eff: 30 cycles to settle, 12 averaged), runs the model over the whole sweep from Voc 0.5 to 2.0 V
in 0.05 V steps, and runs pump_core with the reference and the sensor in test mode at Voc 1.0 and 2.0 V
side by side (`copy.sp`, M = 1 to 4 in one transient, as the tester bench steps it). It prints:

| Figure | Definition |
|---|---|
| power_error_pct | worst over M = 1 to 4 of abs(P_model - P_transistor) / P_transistor |
| net_power_pct | output power over the frame, search included, less VBUF times the controller current, over Voc²/4R |
| window_tracking_pct | hold power at the settled M over the best fixed M on the model, worst point of the sweep |
| copy_agreement_pct | worst over Voc 1.0 and 2.0 V and M = 1 to 4 of abs(I_pad,model - I_pad,transistor) / I_pad,transistor, TSENSE high |
| ipad_model_na_voc*_m*, ipad_transistor_na_voc*_m* | the pad currents compared |
| trial_cycles_voc1.0_m1..4 | cycles from each trial's release to the comparator's rise at Voc 1.0 V, -1 where it never trips |
| p_model_uw_m1..4, p_transistor_uw_m1..4 | output power into VBUF at each forced M |
| search_m, search_stop | the search's choice at Voc 2.0 V |

It also prints every parameter under its own name. The bench fails on any ngspice error, failed
measure, missing or garbled output or failed model run. The sweep's table, with each trial's timing,
is written to `model_sweep.csv` in the run folder. One corner cost 5 min 17 s of one core at tt (`make
model`, with the flow run before it), of which the two transistor decks take about 3.

## Results

Each row is one run of the bench at Voc 2.0 V and the corner's buffer voltage in the clean-clone CI
run at commit d0d19d0 (extracted pump_core, sensor and comparator; schematic bias, ldo, start-up and
shifters).

| Corner | VBUF | P_model M = 1 / 2 / 3 / 4 (uW) | P_transistor M = 1 / 2 / 3 / 4 (uW) | power_error_pct | net_power_pct | window_tracking_pct | copy_agreement_pct |
|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 9.114 / 6.918 / 4.978 / 3.732 | 9.086 / 6.881 / 4.926 / 3.681 | 1.388 (M = 4) | 82.30 | 100.00 | 32.34 (Voc 1.0 V, M = 1) |
| ss_cold | 1.6 V | 8.895 / 6.526 / 4.687 / 3.534 | 8.904 / 6.535 / 4.651 / 3.499 | 0.997 | 81.16 | 92.21 (Voc 1.30 V) | 5.02 (Voc 1.0 V, M = 1) |
| ff_hot | 1.8 V | 9.089 / 6.786 / 4.753 / 3.481 | 9.071 / 6.836 / 4.849 / 3.602 | 3.356 (M = 4) | 80.69 | 98.25 | 8.68 (Voc 1.0 V, M = 1) |

At ss_cold the search keeps M = 2 at Voc 1.25 and 1.30 V, where M = 1 is best (96.2% and 92.2% of the
best fixed M), because the trial drop still favours the higher M just above the hold crossover. At
ff_hot the drivers' charge grows faster with M than at tt, and the model's M = 4 power comes out 3.4%
low.

## Voc sweep

The bench runs the sweep at every corner, and `make model-sweep` copies the tt table to
`doc/model_sweep.csv`. Its columns are the power at each fixed M, the best fixed M, the settled M,
STOP, the search's length in cycles, each trial's cycles from release to the comparator's rise, the
hold power, the frame power with the search, the controller power, the hold and frame power as shares
of the best fixed M, and the hold power and the net frame power as shares of Voc²/4R.

The recorded sweep (`make model-sweep` on the drawn sensor and comparator with the registered logic
outputs) never raises STOP and keeps the best fixed M at every point: M = 2 up to Voc 1.35 V and M = 1
above. Over a whole frame the search costs 8.6% of the best fixed M at Voc 1.0 V, where the trials
run longest, and 4.0% at Voc 2.0 V. The net power is 31.34% of Voc²/4R at Voc 1.0 V,
52.26% at 1.2 V and 82.30% at 2.0 V. An earlier sweep on the schematic sensor and comparator kept
M = 2 at Voc 1.40 and 1.45 V, where M = 1 is best (96.4% and 92.7%).

### Sweep with sleep

The sweep runs from Voc 0.5 to 2.0 V in 0.05 V steps. Where the first search after test mode trips,
the run averages a whole frame as before. Where it sleeps, the run averages from the entry to the
next entry, which covers the cycles asleep, the wake, the READY delay and the woken search, or, where
the woken search trips, the whole frame after it. The table adds `sleeps`, `wake` (`-`, `vin` or
`periodic`), `sleeps_again`, `period_cycles` and `p_net_uw`, the output power less the controller's
over that period. The shares of the best fixed M are left empty where no fixed M delivers power.
Window_tracking_pct is still the worst of Voc 1.0 to 2.0 V. You can rerun the sweep alone on the
kept parameter file with `make model-sweep-params` (about a minute in Icarus).

`doc/model_sweep.csv` is from `make model` at tt (its sweep copied as `make model-sweep` does), with
V_wake 1.102 V and a sleep current of 63.3 nA from the block runs. The model bench at tt in the
clean-clone CI run at commit 5b214af, with the supply detector as it is now, read every parameter of
`tests/cases/model_params_tt.txt` within 0.1% (i_sleep 63.4 nA, V_wake 1.102 V), so the recorded
sweep and parameter file were not made again. The sleep deck now sets
chgtol=1e-16 and runs the six-NAND wake counters, which count; the earlier 66.0 nA was read on the
two-phase counters, which did not (wake note), and with ngspice's default chgtol. From Voc 0.5 to
0.95 V the model sleeps after every search and wakes only by the divider, since Voc never reaches
V_wake, and the woken search sleeps again. Each period is 65,763 cycles, and the net power is
-0.122 uW at 0.5 V and -0.114 uW at 0.95 V, nearly all of it the sleep current (-0.126 and -0.118 uW
with 66.0 nA). (The first sweep, with the design aims of 1.1 V and 60 nA entered by hand, read
-0.116 and -0.108 uW.) From Voc 1.0 V up the model never sleeps,
and every row from 1.0 to 2.0 V equals the sweep recorded before sleep, to the last digit. At
0.95 V the M = 2 and M = 3 trials reach the comparator 30.1 cycles after their release, which is
past the cap once the synchroniser's two cycles are added, although a fixed M = 2 would deliver
1.17 uW there.

## Planted fault

`tests/faults/integrator_first_size.patch` gives the sensor's integrator its first size, 4.5 pF. The
model reads C_int from the sensor netlist, so its trials at Voc 1.0 V no longer trip within the cap,
the search raises STOP and window_tracking_pct falls to 0. One `signoff sim` of a patched copy at tt
printed power_error_pct 1.081, net_power_pct 81.83 and window_tracking_pct 0.00, so the row
model_window_tracking failed there, and it passed on the clean design at all three corners.

## Limits

- The copy ratio comes from DC, so it misses the few fC that the replica loses in phase 1 (about 3.5%
  at the lowest trial current, see the sensor note).
- The start-up diode from VIN to VBUF and the EN and OV trips are not modelled. OV is an input that
  the testbench drives, and the pump runs whenever STOP, OV and SLP are low.
- The wake comparator has no offset, delay or hysteresis, and VIN is compared at clock edges only.
  The regulator's restart after a wake is covered by the READY delay alone.
- The strays are taken at one bias, the middle of each plate's swing.
- The comparator's delay is taken on one ramp, and its offset is folded into it.
- The trial drop is taken from DC points with phase 2 held, so SGATE's recovery after each phase-2
  edge is not in it (see Copy against the transistors).

## Copy against the transistors

With TSENSE high the model's pad current is compared with pump_core, the reference and the sensor on
transistors (`make model`, tt, extracted pump_core, sensor and comparator, registered logic outputs):

| Voc | M = 1 | M = 2 | M = 3 | M = 4 |
|---|---|---|---|---|
| 1.0 V, model / transistors (nA) | 2.26 / 1.71 | 8.77 / 8.52 | 8.32 / 8.03 | 6.83 / 6.56 |
| 2.0 V, model / transistors (nA) | 48.25 / 47.24 | 38.57 / 38.00 | 28.74 / 28.26 | 22.24 / 21.89 |

Seven points agree within 4%. M = 1 at Voc 1.0 V does not (32.3%), and model_copy_agreement is on the pending
list. There the stack barely clears the buffer, so the output is a small difference of large terms.
The tester bench at Voc 1.0 V (`signoff sim signoff/foyerpump.toml tester --corner tt --at voc=1.0`)
shows that the transistors' copy itself holds (copy error -0.2%, and -11 to +7% over its 10 mismatch
samples), and with the sensor off the model's ladder agrees with pump_power.sp at Voc 1.0 V (0.309
against 0.29 uA out of T4, drivers included). The gap is therefore in the trial drop:

| Attempt | Drop taken at | Drop law | M = 1, Voc 1.0 V (nA) | copy_agreement_pct |
|---|---|---|---|---|
| 1 | current out of the stack at the end of phase 2 (the TEG's share, near 1 uA) | log law | 1.18 | 36.5 |
| 2 | mean current of the last phase 2 | log law, no negative drop | 2.35 | 26.1 |
| 3 | mean current of the last phase 2 | log law with the triode factor | 2.34 | 26.1 |

The attempts were run on the schematic sensor and comparator before they were drawn; on the merged
design the third form reads 32.3%. The model keeps the third form, which is the physical one. The transistors' figure lies between the end
and the mean readings. The likely cause left is SGATE's recovery after each phase-2 edge, which lifts
the array's gates through their capacitance while a 30 nA follower pulls them back, so the array
drops more early in the phase than its DC law says. A drop law taken from a pumped trial would carry
the compared figure into the parameters, so it is not used. At Voc 1.0 V M = 1 never trips, in the
model or on transistors, so the gap does not change the search's choice there. The trial timings agree
closely: at Voc 1.0 V the model's M = 2 and M = 3 trials trip 25.15 and 26.83 cycles after their
release, and the whole circuit's 25.07 and 26.84 (`signoff sim signoff/foyerpump.toml tracking
--corner tt --at vdd=1.8 --at voc=1.0`, extracted pump_core before its redraw, schematic sensor and
comparator). M = 4 is reset at the cap in both.
