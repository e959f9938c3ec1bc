# wake

## Design

The wake block holds the sleep state on VBUF. A set-reset latch is set by SLEEP and cleared by EN low, by TEST high, by the wake comparator and by the periodic wake divider. A clear always wins over a set, so the latch cannot be set while TEST is high or EN is low. The block gates the pump, the logic's reset and the logic's clock from the latch state, and a ready counter holds the logic in reset for 32 clock cycles after each wake.

| Port | Direction | Function |
|---|---|---|
| VIN | in | TEG pin, gate load only (the wake comparator's lvt input) |
| VREF | in | 1.2 V reference, gate load only |
| BIASN | in | Gate of the start-up string's lvt foot diode, which the comparator's tail and load mirror |
| SLEEP | in | Sleep request from the logic's level shifter |
| EN, RUN, OV | in | From the start-up detector |
| TEST | in | Test pin |
| CLK | in | 60 kHz clock pin |
| SLP, SLPB | out | Latch state, high while asleep, and its complement |
| HALT | out | OV or SLP, for pump_core's halt input |
| RUNL | out | RUN and not SLP and READY, the logic's reset and the shifters' force input |
| CLKL | out | CLK passed while awake, held low while asleep |

CLKL is passed from the pin by a transmission gate rather than buffered, so the logic's clock charge still comes from the CLK pin and not from the cell. Note that CLKL therefore has the pin's drive through about 2 kOhm of pass gate.

### Sleep latch

The latch is a static complex gate, LATCH_B = not((SLEEP or LATCH) and CLEAR_B), closed through its own keeper inverter (LATCH). Every input state drives LATCH_B to a rail. SLP and SLPB are buffered from LATCH_B outside the loop. The CLK pin couples into SLP through the clock pass gate and the divider's clock gate, and that coupling no longer reaches the node that holds the state.

### Wake comparator

A standard NMOS on VREF (w=8 l=4) and an lvt NMOS on VIN (w=4 l=4) share a tail, with an lvt PMOS mirror (w=4 l=8) as load. The pair balances where VIN is about VREF less the threshold difference of the two device types, plus n Vt ln 2 from the width ratio, which puts the trip near 1.1 V. The tail and the second-stage load are lvt NMOS of w=0.42 l=4 on BIASN, each about 1/19 of the string current. Each has a standard-Vt series switch driven by SLP, so the comparator draws nothing while awake. While awake the sense node is parked at VBUF and the second stage's output is held low, so the comparator cannot clear the latch at sleep entry while its tail settles.

### Divider and ready counter

Both counters are ripple chains of one static master-slave toggle stage (`wake_toggle`) with an asynchronous clear. Each stage makes its own clock complement from CIN with two inverters, and each latch is a transmission gate with a cross-coupled keeper, so every storage node is driven by one of two gates at all times. The periodic divider has 17 stages clocked by CLK and SLP through a NAND. Its last stage first rises after 2^16 = 65,536 rising clock edges (64 frames of 1024 cycles) and clears the latch. It is held cleared while awake. The ready counter has 6 stages, counts only while awake and not yet ready, and its last stage sets READY after 32 edges. READY is cleared by SLP and set at once by EN low, so a start-up from an empty cell releases RUNL with RUN as before. Thirty-two cycles covers the regulator's restart of about 10 cycles three times over.

| Device group | Size | Reason |
|---|---|---|
| Clock inverters, pass gates and keepers of divider stages 1 to 5 | l=0.15, w=0.42 | These stages toggle at up to 30 kHz, so their capacitance sets the dynamic current |
| Every device of divider stages 6 to 17 and of the ready counter | l=1, with l=2 for the NOR and Q inverter | They toggle at 1 kHz or less asleep, or not at all, so leakage at ff_hot sets their length |
| NOR and Q inverter of stages 1 to 5 | l=1 | Slower than the one-inverter skew between the stage's clock phases, so neither latch races through |
| Latch and its keeper | standard, l=1 | Static leakage |
| Other gates | standard, l=0.5 | Static leakage |

## Results

All figures come from the schematic. `benches/wake_trip.sp` ramps the cell from 0 V to vdd in 0.5 ms, sets the latch with a SLEEP pulse at 0.6 ms and holds VIN at 0.8 V behind 100 kOhm. CLK runs for 14 cycles from 0.8 ms and is held low elsewhere, since the divider has no bearing on the threshold. The current asleep is averaged over the last 12 of them. At 1.3 ms VIN steps to 1.02 V and then ramps to 1.22 V at 0.08 V/ms. The bench integrates with Gear for the reason given under the failures below.

| Corner | wake_v | Wake block asleep | Start-up detector asleep | CPU time of the run |
|---|---|---|---|---|
| tt | 1.102 V | 6.4 nA | 41.8 nA | 17.6 s |
| ss_cold | 1.105 V | 3.5 nA | 29.6 nA | 17.6 s |
| ff_hot | 1.106 V | 37.8 nA | 56.1 nA | 22.1 s |

Each row is `signoff sim signoff/foyerpump.toml wake_trip --corner C --samples 0` under `/usr/bin/time`, on one core of a shared machine. The first cut's bench took 220 to 260 s of wall time a corner.

Over mismatch at tt (`--samples 10 -j 2`), wake_v lay between 1.100 and 1.105 V against the nominal 1.102 V, and the block drew 5.3 to 12.0 nA asleep. Seven of the ten samples drew more than the nominal, and six drew more than the 10 nA budget.

On an earlier revision of this bench with the same netlist, a 2.5 ms ramp (0.08 V/ms) read wake_v = 1.1024 V at tt and a 10 ms ramp over the same span read 1.1006 V, so the shorter ramp reads 1.8 mV high.

### Current asleep by line

A copy of the block with each group on its own supply meter was run in the wake_trip circuit with Gear, with the current averaged over 24 clock cycles at VIN 0.8 V (run on this netlist, outside the project). The latch and gates line holds everything but the comparator and the two counters.

| Line | tt | ff_hot |
|---|---|---|
| Wake comparator | 1.53 nA | 2.36 nA |
| Latch and gates | 0.04 nA | 0.05 nA |
| Periodic divider, clock running | 4.83 nA | 35.2 nA |
| Periodic divider, CLK held low | 0.70 nA | 18.9 nA |
| Ready counter and ready latch | 0.21 nA | 0.26 nA |
| Block | 6.6 nA | 37.8 nA |

At ff_hot half of the divider's current is leakage. The ready counter's six stages at l=1 leak 0.26 nA there, so most of it comes from divider stages 1 to 5 at l=0.15. Those stages could not be lengthened, as the failures below describe.

## Clears, divider and ready delay

`benches/wake_divider.sp` (`make wake-divider`, outside CI) holds one wake block for each check, all on a 1.8 V buffer with BIASN from an lvt diode carrying 29 nA. It integrates with the trapezoidal method and a 1 us step limit, as the whole-circuit decks do. It covers the clear by EN low, by TEST high (with a second SLEEP pulse while TEST is high), and by a VIN step to 1.4 V. A copy counts from zero, prints the periods of its first three stages in clock cycles and stays asleep for 107 cycles with the clock running, which is the hold check. A last copy rides a start-up ramp from 0 V with its own detector and prints the delay from RUN to RUNL.

The periodic clear is checked from a preset count. The first cut set the preset with `.ic`, and its operating point sat in gmin stepping for minutes, as did a plain operating point of the new deck. The deck therefore starts with `uic`, with every source rising from 0 V over the first microsecond. The preset copy is put to sleep at 2 us with every stage cleared, so stages 2 to 17 have their slave open. A 50 uA current pulse of 0.2 us on the master of each of stages 16 down to 4, from the top so that no rising output reaches a stage still to be set, then sets those outputs high. The count is 2^16 - 8 before the first clock edge, and the clear is expected after 8 edges, which is 65,536 edges from zero. The deck also prints the preset stages' levels and READY's delay after the clear in cycles.

This version of the deck has not been run, so it has produced no figures yet. The periodic clear after 65,536 edges, the ready delay of 32 cycles and RUNL on a start-up ramp remain unverified.

## Planted fault

The fault `tests/faults/wake_inputs_swapped.patch` swaps the comparator's inputs. On a copy of the project with the patch applied, `signoff sim signoff/foyerpump.toml wake_trip --corner tt --samples 0` woke at once after the SLEEP pulse and read wake_v = 0.800 V on the current bench and netlist, so the wake_voc row fails. The patch applies to the current netlist unchanged.

## Design failures met

- **Latch set at power-up.** At ff_hot SLP rose with EN on the cell ramp, before any SLEEP pulse. The clear NMOS sat on top of the latch's pull-down stack, and as EN rose it shared LATCH_B's charge with the discharged node below it, far enough to flip the latch. The clear device now sits at the foot of the stack. The first cut's run at ff_hot then kept SLP at 1.2 mV until the SLEEP pulse (`slp_before_sleep_v`), and the current bench reads 0.7 uV there.
- **Stage stuck at mid-rail.** With the clock phases taken straight from CIN and one inverter, a divider stage stopped with its master near 0.82 V and the block drew 10 to 13 uA at tt. Both latches were open together for the inverter's delay while the data loop was just as fast. CIN now drives one inverter only, both phases come from local inverters, and each latch's output gate is long (l=1). The first cut's tt run then drew 7.8 nA.
- **Latch cleared by the clock in trapezoidal runs.** In whole-circuit runs (trapezoidal, 1 us step limit) SLP fell about 28 cycles after entry at a CLK rising edge while CLEAR_B read high. The suspected path was the latch's hold devices, gated by SLP itself, which the CLK pin reaches through the gate capacitance of the clock pass gate (w=2) and the divider's NAND. The loop now closes through an internal keeper inverter (LATCH), and SLP is a buffer outside it. This did not cure the fault. A block deck under `signoff sim` (the wake_trip circuit with the cell behind 10 Ohm, CLK running from 0.3 ms, trapezoidal, `tran 1u`) still lost SLP at a CLK rising edge: at tt after 11 cycles and at ff_hot after 2 cycles on this netlist, and at ff_hot after 3 cycles on the first cut's netlist, which had held for 120 cycles at tt in the same deck. Variants with only the new latch or only the longer stages also lost SLP at ff_hot after 2 cycles. In a shortened run of that deck at tt, LATCH_B rose to 1.89 V at the failing edge while CLEAR_B stayed at 1.80 V and PERIOD, WAKE and EN_B stayed within 0.5 mV of 0 V, so the latch was flipped without any clear, from a level above VBUF. Driving SLP from LATCH through two inverters, to take the output inverter's gate off the CLK pin's path, changed nothing (same edges at tt and ff_hot) and was not kept. With the cell as an ideal source instead of behind 10 Ohm, the deck held SLP through 18 cycles at tt but still lost it at the second edge at ff_hot (runs of 0.6 ms). The path that lifts LATCH_B has not been found, and the fault is open.
- **Current reading biased by trapezoidal ringing.** With the trapezoidal method and a 1 us step limit, the wake meter's branch current alternated in sign by about 0.35 uA for the whole of each clock cycle, and its average read 16.5 nA at tt against 6.7 nA with Gear (first cut of the new bench, 24 cycles). A split-supply copy of the block put the excess in the divider (14.7 nA trapezoidal with 1 us steps, 4.8 nA with Gear, 4.8 nA trapezoidal with 0.1 us steps). The block's state was not affected. wake_trip keeps Gear for the meter's sake.
- **Divider stages stuck when lengthened.** With stages 2 to 5 at l=0.35 or l=0.5 (NOR and Q inverter still at l=1), wake_trip read 0.65 uA asleep at ff_hot, with the two-phase stage and with the non-overlapping stage below alike. In a split-supply run of the non-overlapping stage at l=0.35, stage 2's master followed its clock while its slave stayed at 0 V, so stage 2 never counted and the divider's current was 0.65 uA while clocked against 9.6 nA with CLK held low. The likely cause is the weak l=1 NOR that drives the master's output losing to the slave's node when the slave opens, so the master's keeper rewrites the master. This has not been confirmed on the two-phase stage. Stages 1 to 5 stay at l=0.15.

  The first cut's sample 3 drew 464 nA asleep with a normal threshold, the same signature of a stage that stops counting. On the current netlist and bench, all ten samples at tt drew 5.3 to 12.0 nA (`signoff sim signoff/foyerpump.toml wake_trip --corner tt --samples 10 -j 2`). The first cut's sample 3 was not rerun on its own netlist, so whether the latch's new keeper, the longer later stages or the bench's changed steps cleared it is not established.
- **Non-overlapping enables tried and set aside.** A stage whose master and slave are opened by two cross-coupled NOR enables, each waiting for the other's copy two inverters on, is meant to remove the race. In wake_trip it drew 22.3 nA at tt and 29.7 nA at ff_hot with stages 2 to 5 at l=0.5, and with every gate of stages 1 to 5 at l=0.15 the divider alone drew 13.9 nA at tt and 68.6 nA at ff_hot (split-supply runs). Its seven toggling enable nodes per stage cost more dynamic current than the 10 nA budget at tt allows, and with the 1 us step limit the bench then had it took about 62 s of CPU a corner. The block keeps the two-phase stage.
- **Leakage at ff_hot.** With every stage at l=0.15 the first cut drew 106 nA asleep at ff_hot, and 48.5 nA with stages 6 to 17 at l=0.5. Stages 6 to 17 and the whole ready counter are now at l=1 (l=2 for the NOR and Q inverter), and the latch at l=1. The remaining leakage at ff_hot is in divider stages 1 to 5.
- **Latch set and cleared only part way in the whole circuit.** In the sleep-entry deck at tt (whole circuit, the logic a stand-in that requests sleep at 1.2 ms) SLP rose at entry and fell again at the next CLK rising edge, 8.3 us later, with CLEAR_B, PERIOD, WAKE and EN all at their rails, and the cell then drew 0.87 uA with the pump running again. Whether it held depended on the saved vectors, the step limit (it held with 0.2 us) and the truncation tolerance (it held with `trtol=1`), which marks a latch left near its balance point. The cause was a race: SLP was taken from LATCH_B by a faster inverter than the keeper, and SLP removes its own set (RUNL forces the SLEEP shifter low within a few nanoseconds) and its own clears (SLP cuts the comparator and clears the divider). SLP is now driven from the keeper's output LATCH through two inverters, so it moves only once the keeper has flipped. The same deck then held the latch with ngspice's defaults and read 61.4 nA over 32 cycles (`signoff sim signoff/foyerpump.toml sleep_entry --corner tt`, on the top with the wake block wired in), and the above-OV deck read no sleep entry and no STOP (`ov_hold`, tt, vdd 1.9 V).
- **Whole-circuit decks slower with the block wired in.** With the wake block in the top, the tracking deck at tt and Voc 2.0 V ran for more than 17 minutes of CPU without finishing, against about 7 minutes for the same deck before, and was stopped; the full sleep deck and the start-up deck were stopped with it. The cause has not been found. The helper's trapezoidal runs of the block alone showed its divider's branch currents ringing for the whole of each clock cycle, which would hold the step small, but that was not confirmed in the whole circuit. The top therefore holds the blocks awake and does not instantiate the wake block yet.
- **Sleep state read in the model's block deck.** The model's deck of every block asleep on its own meter (benches/model/sleep.sp) read the latch cleared near VIN 0.81 V when VIN was ramped from 0.5 V after the current window, while this block's own bench ramped from 0.5 V read 1.1025 V at tt (a copy of wake_trip with the ramp from 0.5 V over 7.5 ms). The cause is not found. The model now takes V_wake from this block's own bench and only the sleep current from the deck of every block asleep.
