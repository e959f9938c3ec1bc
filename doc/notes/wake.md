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

CLKL is passed from the pin by a transmission gate rather than buffered, so the logic's clock charge still comes from the CLK pin and not from the cell. The integrator should note that CLKL therefore has the pin's drive through about 2 kOhm of pass gate.

### Wake comparator

A standard NMOS on VREF (w=8 l=4) and an lvt NMOS on VIN (w=4 l=4) share a tail, with an lvt PMOS mirror (w=4 l=8) as load. The pair balances where VIN is about VREF less the threshold difference of the two device types, plus n Vt ln 2 from the width ratio, which puts the trip near 1.1 V. The tail and the second-stage load are lvt NMOS of w=0.42 l=4 on BIASN, each about 1/19 of the string current. Each has a standard-Vt series switch driven by SLP, so the comparator draws nothing while awake. While awake the sense node is parked at VBUF and the second stage's output is held low, so the comparator cannot clear the latch at sleep entry while its tail settles.

### Divider and ready counter

Both counters are ripple chains of one static master-slave toggle stage (`wake_toggle`) with an asynchronous clear. The periodic divider has 17 stages clocked by CLK and SLP through a NAND. Its last stage first rises after 2^16 = 65,536 rising clock edges (64 frames of 1024 cycles) and clears the latch. It is held cleared while awake. The ready counter has 6 stages, counts only while awake and not yet ready, and its last stage sets READY after 32 edges. READY is cleared by SLP and set at once by EN low, so a start-up from an empty cell releases RUNL with RUN as before. Thirty-two cycles covers the regulator's restart of about 10 cycles three times over.

| Device group | Size | Reason |
|---|---|---|
| Stages 1 to 5 of the divider, stage 1 of the ready counter | l=0.15, w=0.42 | The first stages toggle at up to 60 kHz, so their capacitance sets the dynamic current |
| Later stages | l=0.5, w=0.42 | Leakage at ff_hot; with l=0.15 everywhere the block drew 106 nA asleep at ff_hot |
| NOR and Q inverter in each stage | l=1 | Slower than the one-inverter skew between the stage's clock phases, so neither latch races through |
| Latch, ready latch, output gates | standard, l=0.5 | Static leakage |

## Results

All figures come from the schematic, with `signoff sim signoff/foyerpump.toml wake_trip --corner C --samples 0` unless stated. The bench ramps the cell from 0 V to vdd in 1 ms, sets the latch with a SLEEP pulse at 1.3 ms, holds VIN at 0.8 V behind 100 kOhm until 2 ms and then ramps it to 1.4 V at 0.15 V/ms. The current asleep is averaged over 24 clock cycles (1.6 to 2.0 ms) with VIN at 0.8 V.

| Corner | wake_v | Wake block asleep | Start-up detector asleep (VIN 0.8 V) |
|---|---|---|---|
| tt | 1.104 V | 7.3 nA | 41.8 nA |
| ss_cold | 1.107 V | 4.2 nA | 29.6 nA |
| ff_hot | 1.108 V | 48.5 nA | 56.1 nA |

Over mismatch at tt (`--samples 10`, stopped after the first five samples for time), wake_v lay between 1.102 and 1.107 V, against the nominal 1.104 V. Four of those samples drew 6.0 to 9.0 nA asleep. Sample 3 drew 464 nA while its wake_v was normal (1.106 V). That run has not been examined, and the wake_voc_mismatch row has not yet been run with all ten samples.

The wake block's current was measured as one figure. The split between comparator, latch and divider was not measured.

The wake_trip bench takes about 220 s of wall time a corner at tt and ss_cold and 260 s at ff_hot, each run on one core of a shared machine.

## Clears, divider and ready delay

`benches/wake_divider.sp` (`make wake-divider`) holds one wake block for each check, all on a fixed 1.8 V buffer with BIASN from an lvt diode carrying 29 nA. It covers the clear by EN low, by TEST high (with a second SLEEP pulse while TEST is high), and by a VIN step to 1.4 V. It also starts a divider from a preset count of 2^16 - 8 with `.ic` on its stage outputs and on the masters of the stages whose slave is open, and prints the edges to the clear (8 expected) and READY's delay after it in cycles. Another copy counts from zero and prints the periods of its first three stages in clock cycles. A last copy rides a start-up ramp from 0 V with its own detector and prints the delay from RUN to RUNL.

This deck has not produced figures yet. Its one run at tt sat in the operating point's gmin stepping for about four minutes and was stopped. The divider was seen counting only in a plain ngspice run of the wake_trip deck at tt on an earlier revision of the stage (every device at l=0.15 but the long NOR and Q inverter), where its first five stages counted in binary from the SLEEP pulse. The periodic clear after 65,536 cycles, the ready delay and RUNL on a start-up ramp are not verified.

## Planted fault

The fault `tests/faults/wake_inputs_swapped.patch` swaps the comparator's inputs. On a copy of the project with the patch applied, `signoff sim signoff/foyerpump.toml wake_trip --corner tt --samples 0` woke at once after the SLEEP pulse and read wake_v = 0.790 V, so the wake_voc row fails.

## Design failures met

- **Latch set at power-up.** At ff_hot SLP rose with EN on the cell ramp, before any SLEEP pulse. The clear NMOS sat on top of the latch's pull-down stack, and as EN rose it shared LATCH_B's charge with the discharged node below it, far enough to flip the latch. The clear device now sits at the foot of the stack. The run at ff_hot then kept SLP at 1.2 mV until the SLEEP pulse (`slp_before_sleep_v`).
- **Stage stuck at mid-rail.** With the clock phases taken straight from CIN and one inverter, a divider stage stopped with its master near 0.82 V and the block drew 10 to 13 uA at tt. Both latches were open together for the inverter's delay while the data loop was just as fast. CIN now drives one inverter only, both phases come from local inverters, and each latch's output gate is long (l=1). The tt run then drew 7.8 nA.
- **Early wakes from ringing.** At tt the latch cleared after 35 cycles at VIN 0.8 V, with EN_B and the last divider stage swinging for a few steps at a clock edge while EN stayed high. The trapezoidal steps rang there. The wake decks integrate with Gear, and the same run then woke at VIN 1.104 V.
- **Sample currents of 0.7 to 1.9 uA.** Three of the first ten mismatch samples read 0.7 to 1.9 uA asleep with ngspice's default step limit. Sample 2 read 5.9 nA when rerun with a 0.5 us maximum step, which the bench now sets.
- **Leakage at ff_hot.** With every stage at l=0.15 the block drew 106 nA asleep at ff_hot. Stages 6 to 17 of the divider and 2 to 6 of the ready counter went to l=0.5, which gave 48.5 nA at ff_hot and 7.3 nA at tt.
