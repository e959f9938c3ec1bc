# pump_core design note

pump_core is the series-parallel ladder of four 175 pF flying capacitors (each 100 units of `sky130_fd_pr__cap_mim_m3_1`, w = l = 29.45 um) with its switches, drivers and non-overlapping phase generator. The block is drawn, and the note on the pump_core layout gives its floorplan and its extracted figures. The MIM model has no bottom-plate capacitance, so until the layout existed each bottom plate carried a plain 1.1 pF capacitor to VSS. The extraction of the redrawn core gives about 1.24 pF, and the schematic no longer has those capacitors.

## Operation

In phase 1 every top plate T_i is connected to VIN and every bottom plate B_i to VSS. In phase 2, B1 goes to VIN and T4 to VBUF, and each pair i is joined either in series (T_i to B_i+1, SER_i high) or in parallel (T_i to T_i+1 and B_i to B_i+1, SER_i low). The parallel links are closed in both phases whenever the pump runs. In phase 1 both ends of a link sit at the same voltage, so this changes nothing electrically, but the links then never toggle and cost no drive power. A parallel group's bottom therefore follows its first bottom plate, which goes to VIN for the first group and to the previous top plate for any later group. The mapping gives these ladders:

| M | SER3..1 | Phase-2 ladder | Ideal output |
|---|---|---|---|
| 1 | 000 | C1..C4 in parallel | 2 VIN |
| 2 | 010 | (C1 C2) in series with (C3 C4) | 3 VIN |
| 3 | 101 | C1, (C2 C3), C4 in series | 4 VIN |
| 4 | 111 | C1..C4 in series | 5 VIN |

CLK high is phase 1. Each phase is a NOR3 of the clock, `halt` and the other phase's end detector. `halt` is high while EN is low, OV is high or STOP is high, and then both phases and every link are open. The end detectors are skewed inverters on the gate nets themselves (g1n must fall below about 0.4 V and g2p must rise close to VBUF), followed by long-channel delay inverters, so the gap holds at any supply. With a 20 ps step limit, the gap measured 0.2 V from the rails is 3.4 and 3.8 ns at tt, 5.3 and 6.1 ns at ss_cold 1.6 V and 3.1 and 3.4 ns at ff_hot. VIN has no reservoir, so during the gap it charges toward Voc for a few ns. This is expected and costs only the charge on its own junction capacitance.

PH1 and PH2 are taken from the phase buffers and swing 0 to VBUF.

## Switches

Every PMOS body is tied to VBUF and every NMOS body to VSS. An lvt PMOS leaks about 0.15 uA/um at ff_hot with VGS = 0 (L = 0.35), and a standard PMOS with L = 0.15 leaks 22 nA/um at 1.8 V. Because of this, an lvt PMOS is used only where its source can never sit at VBUF while it is off, and every other PMOS, the logic included, has L of at least 0.25 (about 2 pA/um).

| Switch | Terminals | Closed | Device (W/L um) | Node voltage while closed (M = 1 / 2 / 3 / 4, VBUF 1.8 V, Voc 2.0 V) | R_on, ss_cold 1.6 V |
|---|---|---|---|---|---|
| top_in1..4 | T_i to VIN | phase 1 | nfet lvt 40/0.15 | 0.88-0.98 / 0.28-0.44 / 0.10-0.28 / 0.02-0.20 (M = 1 at 1.6 V: 0.77-0.90) | 2.7 kOhm at 0.90 V |
| bottom_gnd1..4 | B_i to VSS | phase 1 | nfet 4/0.15 | 0 | 220 Ohm |
| bottom_in | B1 to VIN | phase 2 | nfet lvt 12/0.15 and pfet lvt 50/0.35 | 0.82-0.93 / 0.94-1.29 / 0.96-1.62 / 1.04-1.77 (M = 1 at 1.6 V: 0.70-0.87, Voc 1.2 V down to 0.65) | 440 Ohm at 0.70-0.87 V, 390 Ohm at 0.89-1.76 V |
| out_main | T4 to VBUF | phase 2, SNS low | pfet 14/0.25 | VBUF | 480 Ohm |
| sense_array | T4 to sense_drain | SNS high (gate at SGATE, 0.15 V below VBUF at tt) | 400 units of pfet lvt 2/2 | VBUF plus 0.1 to 0.18 V | a biased device, not a switch |
| sense_connect | sense_drain to VBUF | phase 2, SNS high | pfet 10/0.25 | VBUF | about 0.3 kOhm |
| replica | T4 to REP | SNS high (gate at SGATE like the array) | 4 units of pfet lvt 2/2 | REP near VBUF | a biased device, not a switch |
| series1..3 | T_i to B_i+1 | phase 2, SER_i high | nfet lvt 8/0.15 and pfet 30/0.25 | series2 at M = 2: 1.37-1.54. At M = 3: series1 1.23-1.62, series3 1.51-1.77. At M = 4: series1 1.22-1.76 (0.93 at Voc 1.2 V), series2 1.40-1.76, series3 1.59-1.78 | 730 Ohm at 1.24-1.43 V, 1.8 kOhm at 1.14-1.63 V |
| top_link1..3 | T_i to T_i+1 | SER_i low, both phases | pfet 20/0.25 | phase 2: VBUF at M = 1, 1.37-1.54 (link 1, M = 2), 1.51-1.77 (link 2, M = 3) | 340 Ohm at VBUF, 1.1 kOhm at 1.24-1.43 V |
| bottom_link1..3 | B_i to B_i+1 | SER_i low, both phases | nfet lvt 10/0.15 and pfet lvt 40/0.35 | phase 1: 0. Phase 2: 0.82-0.93 at M = 1, 0.95-1.28 and 1.37-1.53 at M = 2, 1.22-1.62 at M = 3 | 100 Ohm at 0 V, 550 Ohm at 0.70-0.87 V |

Off-state checks: top_in sees its gate at 0 with both terminals at or above VIN, so it is never on weakly. bottom_in, the bottom links and the series NMOS are off with VGS = 0 only against the lvt NMOS leakage of 60 pA/um. The phase-1 VIN stays below 1 V at every M, so no PMOS is needed at the tops. Below VBUF = 1.0 V (start-up) the nodes can rise above VBUF, which forward-biases PMOS drains into the VBUF well. That path only charges the buffer.

At M = 1 the charge-weighted switch resistance at ss_cold 1.6 V is 0.74 kOhm in phase 1 ((2.7 k + 0.22 k)/4) and 1.71 kOhm in phase 2 (0.44 k + 0.48 k + 0.875 x (0.34 k + 0.55 k) for the links). The total of 2.45 kOhm is below a third of 7.9 kOhm.

Known weak spot: series1 at M = 4 with Voc near 1.2 V sees about 0.93 V at VBUF 1.8 V, and less at 1.6 V. There it measures 4.5 kOhm at ss_cold 1.8 V and 28 kOhm at ss_cold 1.6 V, because neither a standard PMOS nor the lvt NMOS has overdrive there. An lvt PMOS would fix it, but it would leak from VBUF at M = 1 at ff_hot.

## Sense section

While SNS is low, out_main carries the output in phase 2 and the sense array is cut off at its drain.
While SNS is high, out_main is off and sense_connect closes in phase 2, so the output flows from T4
through 400 lvt units (w = 2, l = 2) into the buffer. Their gate is the port SGATE, which the sensor
holds one unit's VSG at 0.25 nA below VBUF while SNS is high and parks at VBUF while SNS is low. The
replica is four more units with the same gate and source, and its drain is REP, which the sensor's
regulated cascode holds near VBUF. The array and the replica see the same VSD, so the replica carries
1/101 of the current leaving T4 whatever the loop's residual offset. The units are all of one width,
because the kit bins lvt devices by width (a plain operating-point run at tt gave 8.1 uA for 100 units
of w = 1 and 2.8 uA for one w = 100 device at the same bias). The array is 20 instances of m = 20,
because m shares one mismatch draw. The first array, 100 units of w = 1 and l = 1 against a one-unit
replica, failed tester_copy_mismatch (see the note on replica mismatch).

The array is cut off at its drain outside phase 2, so its leakage cannot flow from VBUF into T4 in
phase 1.

The array's drop during a trial raises the voltage that the ladder drives, so each trial delivers a
little less than the hold state at the same M, and more so at low M. With SGATE at VBUF the drop was
about 0.3 V and the search kept M = 2 at Voc 1.5 V where M = 1 delivers 14% more (see the note on the
trial bias). With SGATE biased, the tester bench at tt (`signoff sim signoff/foyerpump.toml tester
--corner tt --at voc=1.0,2.0 --samples 0`, schematic, with a private copy of its deck that also
saved the node voltages) reads these drops from T4 to VBUF late in phase 2:

| Case | T4 current during the trial | T4 - VBUF | VBUF - SGATE |
|---|---|---|---|
| Voc 1.0 V, M = 2 | 0.965 uA | 0.11 to 0.12 V | 0.15 V |
| Voc 1.0 V, M = 3 | 0.935 uA | 0.10 to 0.12 V | 0.15 V |
| Voc 2.0 V, M = 1 | 4.86 uA | 0.17 to 0.18 V | 0.14 to 0.15 V |
| Voc 2.0 V, M = 2 | 3.95 uA | 0.16 to 0.17 V | 0.14 to 0.15 V |

Phase 2 lifts SGATE by up to 25 mV through the gate capacitance of the units, and the sensor's follower
returns it within about 2 us.

This scheme replaced a first one with ten resistive units, whose drop at Voc 1.2 V and M = 4 was only
11 mV. That would have needed a sensor offset below 0.55 mV (3 sigma).

## Results

The pump_eff bench in the whole `signoff run` in CI (schematic with the 1.1 pF bottom-plate estimates, Voc 2.0 V,
VBUF 1.8 V, M = 1, averaged over cycles 31 to 42), with the 400-unit sense array:

| Corner | efficiency_pct | iout_ua |
|---|---|---|
| tt | 95.96 | 5.27 |
| ss_cold | 95.92 | 5.27 |
| ff_hot | 95.78 | 5.26 |

On the extracted layout (`signoff run signoff/pump_core.toml`, the redrawn core) the efficiency is 91.85% at tt, 91.82% at ss_cold and 91.73% at ff_hot, and the output 5.05 uA at tt. The note on the pump_core layout explains the difference and gives the figures of the layout before the redraw.

With the first sense section, at ss_cold with VBUF 1.6 V (private deck) the efficiency is 96.0 % and the output 5.77 uA. The logic and drivers draw 0.068 uW at tt (0.7 % of P_in), measured by running them from a separate supply. The rest of the loss is the bottom plates (about 2 %) and conduction.

Output current at tt and VBUF 1.8 V, sensor off, against the ideal-switch periodic steady state:

| Voc | M = 1 | M = 2 | M = 3 | M = 4 |
|---|---|---|---|---|
| 2.0 V, pump_core | 5.27 uA | 3.93 uA | 2.76 uA | 2.06 uA |
| 2.0 V, ideal | 5.49 uA | 4.18 uA | 3.04 uA | 2.37 uA |
| 1.2 V, pump_core | 1.30 uA | 1.58 uA | 1.24 uA | 0.96 uA |
| 1.2 V, ideal | 1.50 uA | 1.79 uA | 1.47 uA | 1.21 uA |

Corners (tt, ss and ff models at their temperatures, VBUF 1.8 V) move these by less than 1 %. The best M is unchanged (M = 1 at 2.0 V, M = 2 at 1.2 V). The larger shortfall at high M comes from the bottom plates, which swing further as the stack grows.

At the start-up point (VBUF 0.9 V, M = 2, Voc 2.0 V) the pump delivers 4.6 uA (ss_cold), 4.8 uA (tt) and 5.2 uA (ff_hot) into the buffer.

pump_eff costs 4.6 s of analysis time for 42 cycles at tt, which is 0.11 s of CPU per cycle for pump_core alone (133 MOSFETs, about 90 accepted time points a cycle). Gear integration and a 2 us maximum step did not reduce it.

## Design failures met

- With lvt PMOS transmission gates at the top plates, efficiency at ff_hot was 67 % against 96 % at tt. The cause was leakage of the off lvt PMOS from the tops (at VBUF) to VIN in phase 2. The tops now use lvt NMOS alone, and every other PMOS that is off with its source at VBUF is a standard device with L of at least 0.25. The ff_hot run recovered to 95.9 %.
- With the default time step, ngspice crossed the whole phase handover in one 2.8 ns step, so the non-overlap could not be read from the pump_eff run. The gap was measured instead in a short run with a 20 ps step limit.
