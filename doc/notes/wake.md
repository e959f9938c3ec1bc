# wake

## Design

The wake block holds the sleep state on VBUF. A set-reset latch is set by SLEEP and cleared by EN low, by TEST high, by the wake comparator and by the periodic wake divider. A clear always wins over a set, so the latch cannot be set while TEST is high or EN is low. The block gates the pump, the logic's reset and the logic's clock from the latch state, a ready counter holds the logic in reset for 32 clock cycles after each wake, and a supply detector holds it in reset until VLOG has passed 1.35 V, at power-up and after every wake. The divider and the ready counter form a block of their own, `wake_count` (`circuits/wake_count.spice`), which the top instantiates beside `wake`; the reason is under "Views of the counters" below.

| Port | Direction | Function |
|---|---|---|
| VIN | in | TEG pin, gate load only (the wake comparator's lvt input) |
| VREF | in | 1.2 V reference, gate load only |
| VSENSE | in | The regulator's divider tap at 0.889 of VLOG, gate load only |
| BIASN | in | Gate of the start-up string's lvt foot diode, which the comparator's tail and load mirror |
| SLEEP | in | Sleep request from the logic's level shifter |
| PERIOD, READY | in | From wake_count: the periodic wake, and high once 32 clock cycles have passed after a wake |
| EN, RUN, OV | in | From the start-up detector |
| TEST | in | Test pin |
| CLK | in | 60 kHz clock pin |
| SLP, SLPB | out | Latch state, high while asleep, and its complement |
| HALT | out | OV or SLP, for pump_core's halt input |
| RUNL | out | RUN and not SLP and READY, once the supply latch has seen VLOG above 1.35 V; the logic's reset and the shifters' force input |
| CLKL | out | CLK passed while awake, held low while asleep |

CLKL is passed from the pin by a transmission gate rather than buffered, so the logic's clock charge still comes from the CLK pin and not from the cell. Note that CLKL therefore has the pin's drive through about 2 kOhm of pass gate.

### Sleep latch

The latch is a static complex gate, LATCH_B = not((SLEEP or LATCH) and CLEAR_B), closed through its own keeper inverter (LATCH). Every input state drives LATCH_B to a rail. SLP and SLPB are buffered from LATCH_B outside the loop. The CLK pin couples into SLP through the clock pass gate and the divider's clock gate, and that coupling no longer reaches the node that holds the state. Each of the latch's two nodes carries 18 fF of MIM (3 by 3 um, over the latch), for the reason given under the failures below.

### Wake comparator

A standard NMOS on VREF (w=8 l=4) and an lvt NMOS on VIN (w=4 l=4) share a tail, with an lvt PMOS mirror (w=4 l=8) as load. The pair balances where VIN is about VREF less the threshold difference of the two device types, plus n Vt ln 2 from the width ratio, which puts the trip near 1.1 V. The tail and the second-stage load are lvt NMOS of w=0.42 l=4 on BIASN, each about 1/19 of the string current. Each has a standard-Vt series switch driven by SLP, so the comparator draws nothing while awake. While awake the sense node is parked at VBUF and the second stage's output is held low, so the comparator cannot clear the latch at sleep entry while its tail settles.

### Supply detector and latch

The logic must leave reset only with VLOG in its 1.33 to 1.47 V window. The regulator's reference can take about 1 ms to start at ss_cold from the cell's rise, and a charged cell put in place rises in tens of microseconds, so RUN alone does not time it (design failures below). The detector compares VSENSE, a tap of the regulator's own divider at 0.889 of VLOG, with VREF, so it trips at VLOG = 1.35 V, 20 mV inside the window and about 60 mV below the regulated level, and tracks VREF as VLOG does. It has the wake comparator's parts with an equal pair: standard NMOS of w=8 l=4 on VSENSE and VREF (32 um2 a side, about 1 mV of offset), an lvt PMOS mirror of w=4 l=8, a tail and a second-stage load of lvt w=0.42 l=4 on BIASN (about 1.5 nA each), and one output inverter. Its tail and load have standard-Vt switches on SLPB, so asleep it draws nothing.

The detector is arranged so that only a biased detector can report VLOG good. VSENSE drives the side on the mirror's diode and VREF the side on the sense node, so the sense node rises to VBUF only when the tail's current flows through the VSENSE side; only then is the lvt gain PMOS off, and only then can the load, also from BIASN, pull GOOD_OUT low and raise GOOD. While the start-up string and the reference rise with the cell, the tail and load carry almost nothing, the sense node lags VBUF, the gain PMOS holds GOOD_OUT at VBUF and GOOD stays low. 18 fF of MIM from GOOD_OUT to VBUF, about four times the node's capacitance to ground (the inverter's NMOS gate and the load's drain), holds GOOD_OUT near VBUF while the cell is below the gain PMOS's threshold. Asleep, a PMOS on SLPB parks GOOD_OUT at VBUF, so GOOD reads low at a wake until the detector has settled; parking the sense node at ground instead drew about 20 uA asleep (design failures below). The load then takes about 20 us to discharge the capacitor, and on a 20 us cell ramp RUNL rose 25 / 35 / 50 us after VLOG passed 1.35 V at ff_hot / tt / ss_cold (release_cell, schematic; release note).

The detector sets a second latch of the sleep latch's scheme. The latch is cleared while ARM, RUN and not SLP and READY, is low, and RUNL is ARM and the latch. It has 18 fF on each node, GOOD_LATCH's to ground and GOOD_LATCH_B's to VBUF, so that while the cell rises below the devices' thresholds the latch follows into its cleared state whenever ARM rises. Armed only once READY is up, it reads VLOG when the release is due: after a short sleep VLOG still sits near its level while the regulator restarts, so a detector armed at the wake would pass a falling VLOG. Once set it holds through the droop at each clock edge, which comes within 8 mV of the detector's trip at the worst mismatch sample (regulation_mismatch reads 1.358 V at its lowest).

### Divider and ready counter (wake_count)

`wake_count CLK SLP SLPB EN PERIOD READY VBUF VSS` holds both counters, their clock gates, the ready latch and its own EN complement. Both counters are ripple chains of one static toggle stage (`wake_toggle`) with an asynchronous clear. The stage is an edge-triggered D flip-flop of six NAND gates, three set-reset latches, with D taken from its own Q_B and its clock the complement of CIN, so it toggles on each falling edge of CIN. The two input latches take D at the clock's rising edge and shut it out until the next one, so the stage has a single clock phase and no window in which two latches are open together. RB low clears it through the three gates that a clear must hold (Q low, Q_B high). The periodic divider has 17 stages clocked by CLK and SLP through a NAND. Its last stage first rises after 2^16 = 65,536 rising clock edges (64 frames of 1024 cycles) and clears the latch. It is held cleared while awake. The ready counter has 6 stages, counts only while awake and not yet ready, and its last stage sets READY after 32 edges. READY is cleared by SLP and set at once by EN low, so at power-up the supply latch alone waits for VLOG. Thirty-two cycles is longer than the regulator's restart at every corner now that the reference's kick is charged while asleep (bias note); the supply latch holds the release if it is not.

| Device group | Size | Reason |
|---|---|---|
| Every device of the toggle stages | l=1, w=0.42 | Leakage at ff_hot, and a stage at l=0.5 or l=0.15 toggled twice on some clock edges (failures below) |
| Latch and its keeper | standard, l=1 | Static leakage |
| Sleep latch and ready latch nodes | 18 fF MIM each | Hold the state against the CLK pin's coupling in the whole-circuit decks (failures below) |
| Other gates | standard, l=0.5 | Static leakage |

### Views of the counters

The counters hold 578 MOSFETs against the 56 of the latch, comparator and gates, and more than the about 400 of the rest of the whole circuit. On the first 1.2 ms of the tracking deck at tt (Voc 2.0 V, plain ngspice with the signoff deck's options, one thread), the top without the wake block took 91 s of CPU, with the wake block 263 s, with the wake block less its divider 151 s, and with the wake block less both counters 108 s. The time-point and iteration counts stayed within 3% of each other, so the cost is the devices' evaluation, and it grows with their number. Device bypass (`.option bypass=1`) took 24% off the run with the block but moved the whole tracking deck's figures by up to 0.5% (p_uw_m1 8.483 against 8.524 uW), and is not used.

The counters therefore have a second, event-driven view, `circuits/wake_count_digital.spice`: the same ports, the same 17 and 6 toggle stages as XSPICE toggle flip-flops, the same clock gates, clears and ready latch as XSPICE gates, with its two outputs restored to VBUF's rails by inverter pairs. `circuits/foyerpump.spice` leaves the counters' definition to the decks, as it does the logic's. The whole-circuit decks that judge the search, the start-up and the wake (tracking, startup, controller, sleep and ov_hold) include the event-driven view. The decks that judge a current asleep (sleep_entry, the model's block deck) and the wake block's own benches (wake_trip, wake_divider) include the transistor netlist. `tests/test_wake_count_view.py` runs the view on a 10 MHz clock and checks that PERIOD rises on the 65,536th rising edge after SLP, READY on the 32nd after a wake, that the divider starts a second sleep from zero, and that SLP clears READY and EN low sets it. The view draws no current from VBUF beyond its buffers, which is why no current asleep is judged on it.

## Results

All figures come from the schematic. `benches/wake_trip.sp` ramps the cell from 0 V to vdd in 0.5 ms, sets the latch with a SLEEP pulse at 0.6 ms and holds VIN at 0.8 V behind 100 kOhm. CLK runs for 14 cycles from 0.8 ms and is held low elsewhere, since the divider has no bearing on the threshold. The current asleep is averaged over the last 12 of them. At 1.3 ms VIN steps to 1.02 V and then ramps to 1.22 V at 0.08 V/ms. The bench integrates with Gear for the reason given under the failures below.

| Corner | wake_v | Wake block and counters asleep | Start-up detector asleep |
|---|---|---|---|
| tt | 1.102 V | 14.1 nA | 41.8 nA |
| ss_cold | 1.105 V | 10.7 nA | 29.6 nA |
| ff_hot | 1.106 V | 19.3 nA | 56.1 nA |

Each row is `signoff sim signoff/foyerpump.toml wake_trip --corner tt,ss_cold,ff_hot --samples 0` on the six-NAND counters, the latch capacitors, SLP's EN gate and the supply detector as it now stands (14.0 / 10.7 / 19.2 nA with the detector before its inputs were swapped). Before those changes (two-phase stage, 14 CPU-seconds to 22 a corner) the same bench read 1.102 / 1.105 / 1.106 V and 6.4 / 3.5 / 37.8 nA; the threshold did not move, and the current changed with the counters.

Over mismatch at tt (`--samples 10 -j 2`, on the two-phase stage), wake_v lay between 1.100 and 1.105 V against the nominal 1.102 V. The mismatch run has not been repeated on the present counters outside CI; CI's wake_voc_mismatch row runs it.

On an earlier revision of this bench with the same netlist, a 2.5 ms ramp (0.08 V/ms) read wake_v = 1.1024 V at tt and a 10 ms ramp over the same span read 1.1006 V, so the shorter ramp reads 1.8 mV high.

### Current asleep by line

`benches/wake_toggle.sp` (`make wake-divider`) runs the counters alone with Gear and a 50 ns step limit, asleep with CLK at 60 kHz, and reads 13.0 / 10.2 / 17.6 nA at tt / ss_cold / ff_hot. The wake block and counters together read 14.1 / 10.7 / 19.3 nA in wake_trip, so the comparator, latches, detector and gates take about 0.5 to 1.7 nA. Most of the counters' current is the gate charge of stage 1, which toggles at 30 kHz: every stage is at l=1 because shorter stages miscounted (failures below). The budget's 10 nA line for the comparator, latch and divider is exceeded at tt and ff_hot (pending).

The line-by-line table of the earlier notes (divider 4.83 nA at tt and 35.2 nA at ff_hot) was measured on the two-phase stage, which did not count, and no longer describes the block.

## Clears, hold and RUNL on a ramp

`benches/wake_divider.sp` (`make wake-divider`, outside CI) holds one wake block and its counters for each check, all on a 1.8 V buffer with BIASN from an lvt diode carrying 29 nA, trapezoidal with a 1 us step limit and chgtol=1e-16. Such steps do not resolve the counters' stages, so the deck no longer judges the count (its first run, on the two-phase stage, read stage periods of 2, 3 and 8 cycles); `benches/wake_toggle.sp` does, with Gear. The preset copy that was to check the clear after 65,536 edges set the two-phase stage's master nodes, which the six-NAND stage does not have, and was taken out; that clear is checked on the counters' event-driven view only.

On the present netlist at tt (`signoff sim tools/wake_blocks.toml wake_divider --corner tt`, about 20 CPU-minutes): EN low cleared the latch in 0.040 us and RUNL followed in 0.039 us, TEST high cleared it in 0.040 us and held SLP at 1.1 mV through a second SLEEP pulse, a VIN step to 1.4 V cleared it 6.23 us after the step, a copy stayed asleep for 107 cycles with the clock running (SLP at 1.798 V or above), and on a start-up ramp RUNL followed RUN by 1.2 ns, with RUN at a buffer of 1.539 V. Those figures are from the detector before its inputs were swapped. The same command on the present netlist was stopped by signoff's 30-minute time-out while seven other simulations shared the machine, and was not repeated, so this bench has no figures for the present detector.

## In the whole circuit

The top (`circuits/foyerpump.spice`) wires the block in: HALT to pump_core's OV input, RUNL to the logic's reset and the eight shifters' force input (the eighth carries SLEEP), CLKL to the logic's clock, SLP and SLPB to the reference, the regulator's header and the charge switch, and `wake_count` beside it. All figures below are schematic runs at the commit that wires it in, each `signoff sim signoff/foyerpump.toml BENCH --corner C` (the whole circuit on the schematic blocks with pump_core, the sensor and the comparator extracted).

| Run | Figures | CPU |
|---|---|---|
| sleep_entry, tt / ss_cold / ff_hot (transistor counters) | entry at 1.2 ms at each corner; 65.5 / 47.0 / 85.1 nA from the cell over 64 cycles from 8 cycles after entry (a copy of the deck that saves more nodes, on the present detector; 66.3 / 46.8 / 86.6 nA in the CI run at commit e77131c with the detector before its inputs were swapped, 65.0 / 46.8 / 86.3 nA before the supply detector and the reference's kick switch) | 327 s of wall time for the three side by side, 944 s of CPU, before the supply detector |
| sleep, tt (event-driven counters) | entry 4.09 ms after the search at Voc 0.5 V, no wake before the step, wake 0.47 cycles after Voc steps to 1.3 V, RUNL 31.5 cycles after the step, no logic output unknown at the first trial, hold 100.56% of the best fixed M (M = 2, 2.52 uW) | 771 s |
| ov_hold, tt, VBUF 1.9 V, Voc 2.0 V | no sleep entry, STOP low (ov_rise_cycles 10.4) | 170 s |
| tracking, tt, Voc 1.2 V (VBUF 1.8 and 1.6 V) and 1.5 V | 101.12 / 100.92 / 100.50%, the hold window 29.7 / 35.7 / 63.7 cycles after the search | 931 s for the two at 1.2 V, 458 s at 1.5 V |
| startup, tt, Voc 2.0 V | EN at 0.897 V, RUN at 2.41 ms, the buffer at 1.843 V at 6.5 ms | 360 s |

A metered copy of the sleep entry deck at tt (each block on its own supply meter, run outside the project on the two-phase counters) put 41.8 nA in the start-up detector, 6.5 nA in pump_core, 1.6 nA in the wake block and under 0.3 nA in everything else; the counters' line is taken from wake_toggle above. At tt the sleep current is 5 nA over the 60 nA row, by the counters (pending).

## Planted fault

The fault `tests/faults/wake_inputs_swapped.patch` swaps the comparator's inputs. On a copy of the project with the patch applied, `signoff sim signoff/foyerpump.toml wake_trip --corner tt --samples 0` woke at once after the SLEEP pulse and read wake_v = 0.800 V on the current bench and netlist, so the wake_voc row fails. The patch applies to the current netlist unchanged.

## Design failures met

- **Detector read VLOG good before it was biased.** With the patch's reference on the same cell (VREF rising with VBUF, at most VBUF less 0.3 V) and the cell put in place in 20 us, the first detector, with VREF on the diode side and GOOD taken from GOOD_OUT high, read good from RUN's early trip until about 100 us: its tail and load were starved (BIASN 0.12 V at 14 us at ss_cold), VREF's rise lifted the tail node so that neither side conducted, the sense node lagged VBUF by about 1 V, and the gain PMOS pulled GOOD_OUT up with VBUF. The supply latch took that as soon as ARM rose, and the logic left reset at VLOG 0 V at every corner with the counters on transistors. The inputs are now swapped and GOOD inverted, so an unbiased detector reads low, and the capacitors above fix the nodes while the cell is below the thresholds (release note).
- **Detector drew 20 uA asleep.** The first cut of the mended detector parked its sense node at ground while asleep, as the inverse of the old park at VBUF. The sleep entry deck then read 19.7 / 15.0 / 19.2 uA asleep at tt / ss_cold / ff_hot: with the tail cut, VREF's device, its drain at ground, pulled the tail node down, and the VSENSE device, its gate at 0.889 of the sagging VLOG, drew current through the mirror's diode. The park is now a PMOS on SLPB that holds GOOD_OUT at VBUF, which needs no current from the pair.
- **Supply latch set by the solver.** On the mended detector, three of eleven trapezoidal runs of the release deck with the counters on transistors (tt twice, one of them before the two capacitors were added, and ff_hot at Voc 1.2 V) set the supply latch within one step of 0.06 to 0.16 us with GOOD at 0 V and ARM steady. In the ff_hot run, with every node saved, nothing outside the latch and what RUNL drives moved by more than 0.05 V in that step, and the latch's nodes then alternated by about 40 mV from step to step. The two runs with the capacitors, rerun unchanged, repeated to the digit; with Gear both kept the latch cleared and released the logic with VLOG in its window, and the ff_hot case did so on the trapezoidal rule with steps held to 50 ns. The release deck with the counters on transistors (benches/release_cell.sp) integrates with Gear (release note).

- **Latch flipped by the solver at a clock edge.** In the sleep entry deck at tt (whole circuit, trapezoidal, 1 us step limit) SLP fell 2.5 cycles after entry, at a CLK rising edge, with CLEAR_B at 1.79 V or above throughout. Every node of the latch and its outputs changed state within one accepted 15 ns step across the edge and then rang from step to step, which is the trapezoidal rule's response on nodes whose time constants are far below the step. With about 1 fF on each latch node that charge also passes the truncation check. 18 fF of MIM on LATCH and LATCH_B held the latch in the same deck.
- **Ready latch flipped the same way.** With the sleep latch held, the same deck at tt (now with chgtol=1e-16) lost READY at a CLK rising edge while awake, so RUNL fell and the stand-in's sleep request never reached the latch. No input of the ready latch moved. 18 fF on READY and READY_B hold it.
- **Counters' current read wrong with trapezoidal steps.** Metered by block in the sleep entry deck at tt, the transistor counters read 13.1 nA with ngspice's default chgtol, 23.0 nA with xmu=0.3, 109 nA with xmu=0.45 and 11.8 nA with a 0.2 us step limit, and 4.0 nA with chgtol=1e-16 (on the two-phase stage, whose own Gear run read 4.8 nA). A Gear run of that deck never entered sleep. The sleep entry deck and the model's block deck set chgtol=1e-16, which costs about half again the CPU of the entry deck.
- **SLP up during the cell ramp.** At ss_cold the sleep entry deck entered sleep at RUN's rise, 0.98 ms, before the request at 1.2 ms, and the regulator never came up (VLOG 0.06 V). SLP had sat at 0.31 V with the cell at 0.48 V, where EN's clear is too weak to hold the latch, and that held the reference's start-up kick off until the cell passed the point where the kick's leakage could restart it at 0 C. SLP is now a NOR of the latch and EN low, so it stays at ground below the EN trip. The same deck then entered at 1.2 ms at every corner with VLOG at 1.10 to 1.15 V.
- **Wake count stopped the run under signoff.** benches/sleep_wake.inc counted wakes with a measure that finds nothing when there is none, and signoff takes a measure that finds nothing as a failed run, so the sleep deck gave no figures although the circuit slept, woke and tracked. The include now looks for each edge only once a minimum or maximum of SLP shows that it happened, and tests/test_sleep_measure.py checks that no measure fails for zero, one or two wakes.
- **Toggle stage raced through.** The first cut's stage was a two-phase master-slave flip-flop whose clock phases came from local inverters, with long output gates meant to be slower than the phases' skew. No run had checked its count: the wake block's benches held CLK for a few cycles only, and `make wake-divider` had not been run. A Gear run with a 20 ns step limit at tt (one wake block and its counters asleep, CLK at 60 kHz) showed stage 1 changing on both edges of its clock for some cycles and holding for others, and stage 2 dividing by 5. Its current asleep (4.8 to 7.8 nA at tt in the earlier notes) was therefore that of a miscounting divider. The stage is now the six-NAND edge-triggered flip-flop described above. A Gear run with a 50 ns step limit of the counters alone, asleep from 10 us with CLK at 60 kHz, gave stage periods of 2, 4, 8 and 16 clock cycles and first rises of stages 5 and 6 on the 16th and 32nd edges at tt, ss_cold and ff_hot, and the ready counter set READY on the 32nd edge after a wake at tt. With stages 1 to 5 at l=0.5, or at l=0.5 with an l=0.15 clock inverter, stage 1 toggled on every edge in the same run, so every stage is at l=1. The counters then draw 12.9 / 10.1 / 17.4 nA asleep with CLK running at tt / ss_cold / ff_hot in that run, most of it stage 1's gate charge.

- **Latch set at power-up.** At ff_hot SLP rose with EN on the cell ramp, before any SLEEP pulse. The clear NMOS sat on top of the latch's pull-down stack, and as EN rose it shared LATCH_B's charge with the discharged node below it, far enough to flip the latch. The clear device now sits at the foot of the stack. The first cut's run at ff_hot then kept SLP at 1.2 mV until the SLEEP pulse (`slp_before_sleep_v`), and the current bench reads 0.7 uV there.
- **Stage stuck at mid-rail.** With the clock phases taken straight from CIN and one inverter, a divider stage stopped with its master near 0.82 V and the block drew 10 to 13 uA at tt. Both latches were open together for the inverter's delay while the data loop was just as fast. CIN now drives one inverter only, both phases come from local inverters, and each latch's output gate is long (l=1). The first cut's tt run then drew 7.8 nA.
- **Latch cleared by the clock in trapezoidal runs.** In whole-circuit runs (trapezoidal, 1 us step limit) SLP fell about 28 cycles after entry at a CLK rising edge while CLEAR_B read high. The suspected path was the latch's hold devices, gated by SLP itself, which the CLK pin reaches through the gate capacitance of the clock pass gate (w=2) and the divider's NAND. The loop now closes through an internal keeper inverter (LATCH), and SLP is a buffer outside it. This did not cure the fault. A block deck under `signoff sim` (the wake_trip circuit with the cell behind 10 Ohm, CLK running from 0.3 ms, trapezoidal, `tran 1u`) still lost SLP at a CLK rising edge: at tt after 11 cycles and at ff_hot after 2 cycles on this netlist, and at ff_hot after 3 cycles on the first cut's netlist, which had held for 120 cycles at tt in the same deck. Variants with only the new latch or only the longer stages also lost SLP at ff_hot after 2 cycles. In a shortened run of that deck at tt, LATCH_B rose to 1.89 V at the failing edge while CLEAR_B stayed at 1.80 V and PERIOD, WAKE and EN_B stayed within 0.5 mV of 0 V, so the latch was flipped without any clear, from a level above VBUF. Driving SLP from LATCH through two inverters, to take the output inverter's gate off the CLK pin's path, changed nothing (same edges at tt and ff_hot) and was not kept. With the cell as an ideal source instead of behind 10 Ohm, the deck held SLP through 18 cycles at tt but still lost it at the second edge at ff_hot (runs of 0.6 ms). The path that lifts LATCH_B has not been found, and the fault is open. Later whole-circuit runs (below) put the cause in the solver: with about 1 fF on each of the latch's nodes, a trapezoidal step across a CLK edge landed the latch in its other state, and the 18 fF now on each node holds it.
- **Current reading biased by trapezoidal ringing.** With the trapezoidal method and a 1 us step limit, the wake meter's branch current alternated in sign by about 0.35 uA for the whole of each clock cycle, and its average read 16.5 nA at tt against 6.7 nA with Gear (first cut of the new bench, 24 cycles). A split-supply copy of the block put the excess in the divider (14.7 nA trapezoidal with 1 us steps, 4.8 nA with Gear, 4.8 nA trapezoidal with 0.1 us steps). The block's state was not affected. wake_trip keeps Gear for the meter's sake.
- **Divider stages stuck when lengthened.** With stages 2 to 5 at l=0.35 or l=0.5 (NOR and Q inverter still at l=1), wake_trip read 0.65 uA asleep at ff_hot, with the two-phase stage and with the non-overlapping stage below alike. In a split-supply run of the non-overlapping stage at l=0.35, stage 2's master followed its clock while its slave stayed at 0 V, so stage 2 never counted and the divider's current was 0.65 uA while clocked against 9.6 nA with CLK held low. The likely cause is the weak l=1 NOR that drives the master's output losing to the slave's node when the slave opens, so the master's keeper rewrites the master. This has not been confirmed on the two-phase stage. Stages 1 to 5 stay at l=0.15.

  The first cut's sample 3 drew 464 nA asleep with a normal threshold, the same signature of a stage that stops counting. On the current netlist and bench, all ten samples at tt drew 5.3 to 12.0 nA (`signoff sim signoff/foyerpump.toml wake_trip --corner tt --samples 10 -j 2`). The first cut's sample 3 was not rerun on its own netlist, so whether the latch's new keeper, the longer later stages or the bench's changed steps cleared it is not established.
- **Non-overlapping enables tried and set aside.** A stage whose master and slave are opened by two cross-coupled NOR enables, each waiting for the other's copy two inverters on, is meant to remove the race. In wake_trip it drew 22.3 nA at tt and 29.7 nA at ff_hot with stages 2 to 5 at l=0.5, and with every gate of stages 1 to 5 at l=0.15 the divider alone drew 13.9 nA at tt and 68.6 nA at ff_hot (split-supply runs). Its seven toggling enable nodes per stage cost more dynamic current than the 10 nA budget at tt allows, and with the 1 us step limit the bench then had it took about 62 s of CPU a corner. The block keeps the two-phase stage.
- **Leakage at ff_hot.** With every stage at l=0.15 the first cut drew 106 nA asleep at ff_hot, and 48.5 nA with stages 6 to 17 at l=0.5. Stages 6 to 17 and the whole ready counter are now at l=1 (l=2 for the NOR and Q inverter), and the latch at l=1. The remaining leakage at ff_hot is in divider stages 1 to 5.
- **Latch set and cleared only part way in the whole circuit.** In the sleep-entry deck at tt (whole circuit, the logic a stand-in that requests sleep at 1.2 ms) SLP rose at entry and fell again at the next CLK rising edge, 8.3 us later, with CLEAR_B, PERIOD, WAKE and EN all at their rails, and the cell then drew 0.87 uA with the pump running again. Whether it held depended on the saved vectors, the step limit (it held with 0.2 us) and the truncation tolerance (it held with `trtol=1`), which marks a latch left near its balance point. The cause was a race: SLP was taken from LATCH_B by a faster inverter than the keeper, and SLP removes its own set (RUNL forces the SLEEP shifter low within a few nanoseconds) and its own clears (SLP cuts the comparator and clears the divider). SLP is now driven from the keeper's output LATCH through two inverters, so it moves only once the keeper has flipped. The same deck then held the latch with ngspice's defaults and read 61.4 nA over 32 cycles (`signoff sim signoff/foyerpump.toml sleep_entry --corner tt`, on the top with the wake block wired in), and the above-OV deck read no sleep entry and no STOP (`ov_hold`, tt, vdd 1.9 V).
- **Whole-circuit decks slower with the block wired in.** With the wake block in the top, the tracking deck at tt and Voc 2.0 V ran for more than 17 minutes of CPU without finishing, against about 7 minutes before. The cause is the counters' 578 MOSFETs, which outnumber the rest of the circuit; the time-point counts did not change (figures under "Views of the counters"). The whole-circuit decks that judge the search, the start-up and the wake now carry the counters' event-driven view. With it the whole tracking deck at tt and Voc 2.0 V (both buffers) took 1,288 s of CPU for two runs on a loaded machine, and 422 s at ss_cold, Voc 2.0 V and the shorter hold of the present deck.
- **Sleep state read in the model's block deck.** The model's deck of every block asleep on its own meter (benches/model/sleep.sp) read the latch cleared near VIN 0.81 V when VIN was ramped from 0.5 V after the current window, while this block's own bench ramped from 0.5 V read 1.1025 V at tt. A copy of that deck with VIN ramped from 0.5 to 1.25 V over 7.5 ms after the window, on the present netlist (the six-NAND counters, the latch capacitors, SLP's EN gate and chgtol=1e-16; run outside the project), read the clear at VIN 1.105 V, within 3 mV of wake_trip. The model still takes V_wake from wake_trip.
