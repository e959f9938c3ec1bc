# pump_core layout

pump_core is drawn by `layout/pump_core.py`, a gdstk script that takes its drawing functions (a multi-finger transistor, a tap, a MIM unit array and a via stack) from `layout/primitives.py` and writes the placement and wiring of the block out as tables. `make layout` writes `build/gds/pump_core.gds`, prints the rails' IR table below and writes it beside the GDS (`build/gds/pump_core_rails.txt`). `make extract` runs Magic's extraction through `signoff extract` and merges equal parallel units into `build/extracted/pump_core_merged.spice`, which both configurations simulate. `make core-rc` extracts the same layout with wiring resistance and runs pump_eff on it (see Rail bounce). `make plot` draws the picture below with KLayout.

![pump_core layout](../pump_core_layout.png)

## Floorplan

| Region | Contents | Size |
|---|---|---|
| Left column | Input reservoir, 12 units of 29.6 um in one column, its foot on the channel where VIN enters | 30 x 365 um |
| Capacitor field | C1 to C4 left to right, each 5 columns by 20 rows of 29.45 um MIM units on one met3 bottom plate, 1.5 um apart | 608 x 605 um |
| Right column | Sense array with replica and dummies, just above the channel | 47 x 188 um |
| Channel | 20 lanes of signal tracks, then the plates' lanes and five rails (see Rails) | 71 um high |
| Strip | One row of devices, each switch group under the capacitor that it serves | 561 x 11 um |

The core measures 688.5 x 690.2 um, 0.475 mm² (pump_core.area_um2 = 475,230 um²), 19% above the plan's 0.40 mm² budget and 11% above the 0.429 mm² of the layout before the redraw. The MIM arrays alone take 0.378 mm² at their unit pitch. The rest is mainly the channel, which the rails sized below make 71 um high, the reservoir's own column, and the sense array column. Putting the strip and its rails under the capacitor field would save most of the channel's area. It was not tried, because the rails and the switch nets would then couple to the bottom plates.

## Placement

The strip holds six blocks. Each switch group is placed so that it ends at the next capacitor's column, where its stage links reach the next plates, and every group starts in the column of the capacitor that it serves. The script asserts both.

| Block | Column | Contents, left to right |
|---|---|---|
| stage1 | C1, ending at C2 | PMOS row: bottom_in_p, the g2n and g2p drivers, the gates of series1 and link1, series1_p, top_link1, bottom_link1_p. NMOS row: bottom_in_n, the driver NMOS, top_in1, bottom_gnd1, the gate NMOS, series1_n, bottom_link1_n |
| enable | C2 | EN inverter, RUN NAND and halt inverter |
| stage2 | C2, ending at C3 | as stage1 without the input switch and its drivers |
| phases | C3 | clock buffers and the two phase NOR3 gates |
| stage3 | C3, ending at C4 | as stage2 |
| drivers | C4 | g1n, PH1 and PH2 drivers and the phase-end detectors |
| output | C4, ending at its right edge beside the sense array | sns_inv, the gates of out_main and sense_connect, bottom_gnd4, top_in4, out_main, sense_connect |

The logic is split by function and not by device type, so each gate's NMOS and PMOS stay within one block (see the note on logic risers across the rails). Every NMOS and PMOS row starts and ends with a tap, and a tap is inserted at most 8 um after the last one.

The heavy switches are drawn with more fingers than their width needs, so that each side has at least two risers: top_in (8 x 5 um), bottom_gnd (4 x 1 um), bottom_in_n (4 x 3 um), series_n (4 x 2 um), out_main (4 x 3.5 um) and sense_connect (2 x 5 um). The schematic writes each as `w/n` with `mult = m = n`. Their risers are 0.56 um wide, the others 0.26 um.

Each plate drops to its lane on met4 straps, one over each switch that uses it and inside the plate's own column. A top plate's strap rises to the met4 line of the bottom row of units. A bottom plate leaves through a met3 tab below the plate and a via3 row to its met4 strap, so that no plate wiring on met3 crosses the rails. The sense array's T4, drain and well ties drop on met4 as well.

## Rails

Lanes from the strip up:

| Lanes | Contents | Layer |
|---|---|---|
| Signal tracks | every other net, packed by span, then one track each for halt, g1n, SER1, PH2, SER2, phase2_b, SER3, g2p and EN, so that no two toggling long tracks are neighbours | met2, 0.3 um at 0.46 um |
| Bottom plates | b1 to b4, packed by span | met2, 2.4 um |
| VSS_switch | bottom_gnd sources and the reservoir's bottom plate | met2 and met3, 16 um |
| Top plates | t1 to t4 and sense_drain, packed by span | met2, 1 to 2 um |
| VIN | top_in and bottom_in, and the reservoir's top plate | met2 and met3, 12 um |
| VBUF_switch | out_main, sense_connect and the sense array's well | met2 and met3, 6 um |
| VSS_logic | every other NMOS source and every substrate tap | met2 and met3, 8 um |
| VBUF_logic | every other PMOS source and every well tap of the strip | met2 and met3, 5 um |

The two VSS rails meet only at the VSS port, a met1 bar at the left end of the channel, and the two VBUF rails likewise at the VBUF port. VIN enters at the left end of its rail, below the reservoir. The signal ports sit at the left ends of their tracks, REP and SGATE on the sense array's right straps.

The peak currents come from private copies of the pump_eff deck that `signoff sim signoff/pump_core.toml pump_eff --schematic` wrote, each with a 0 V source in series with every drain and source: tt and ff_hot at M = 1, tt at M = 4 (Voc 2.0 V, VBUF 1.8 V), and tt at M = 1 with SNS high and SGATE 0.15 V below VBUF. The largest currents are those of M = 4 at tt, at the phase edges: 1.77 to 2.14 mA through each top_in, 1.74 mA through each bottom_gnd and 1.26 mA through out_main. A rail takes the peak measured at its port with all its loads together, shared among the loads in proportion to their own peaks, and the estimate adds that current over each stretch of rail (met2 and met3 together, 34 mOhm/sq) and the worst riser (met1 and its via1 row). A switch path takes each switch's own peak over its stretch of lane to the nearest strap and its own risers, plus the switch group's current through the strap. A drop above 10 mV at a switch edge or above 2 mV on a logic rail is a layout fault, and the script asserts every row against it.

| Path | Peak (mA) | Length (um) | Width (um) | Estimated drop (mV) | Limit (mV) |
|---|---|---|---|---|---|
| VSS_switch | 6.95 | 597 | 16.0 | 6.8 | 10 |
| VIN | 6.98 | 606 | 12.0 | 7.9 | 10 |
| VBUF_switch | 1.26 | 686 | 6.0 | 6.2 | 10 |
| VSS_logic | 0.66 | 591 | 8.0 | 1.9 | 2 |
| VBUF_logic | 0.39 | 625 | 5.0 | 1.9 | 2 |
| t1 | 1.24 | 1.5 | 2.0 | 7.5 | 10 |
| b1 | 1.34 | 0 | 2.4 | 8.1 | 10 |
| t2 | 1.77 | 4.4 | 1.6 | 7.3 | 10 |
| b2 | 1.34 | 7.5 | 2.4 | 9.3 | 10 |
| t3 | 1.77 | 4.4 | 1.6 | 7.1 | 10 |
| b3 | 1.18 | 7.5 | 2.4 | 7.6 | 10 |
| t4 | 2.14 | 4.4 | 2.0 | 8.6 | 10 |
| b4 | 1.74 | 1.5 | 2.4 | 7.3 | 10 |
| sense_drain | 0.46 | 7.7 | 1.0 | 4.8 | 10 |

For a rail the length runs from the port to the farthest load. For a plate the row gives the switch that sets the drop, with its current and its longest stretch of lane to a strap. sense_drain's peak is 3.4 times the 0.135 mA that sense_connect carried at M = 1 with SNS high, which is the ratio of out_main's peaks at M = 4 and M = 1.

## Sense array

The 400 sense units, the four replica units and 172 dummy units (all pfet_01v8_lvt, w = 2, l = 2) are one array of 36 rows by 8 pairs. A pair is two units that share a drain column, and neighbouring pairs share a source column on T4. The pattern, one letter a pair (s sense, r replica, d dummy), is written out in the script:

| Rows | Pattern |
|---|---|
| 0 | dddddddd |
| 1 | ddsssssd |
| 2 to 12 | dssssssd |
| 13 | dssrsssd |
| 14 to 21 | dssssssd |
| 22 | dsssrssd |
| 23 to 33 | dssssssd |
| 34 | dsssssdd |
| 35 | dddddddd |

The two replica pairs are point-symmetric about the centre of the array, so the four replica units have the same centroid as the 400 sense units and a linear gradient in any direction cancels in the copy ratio. The script asserts the unit counts (400, 4 and 172), the ring of dummies and the common centroid of the sense and replica units before it draws anything, and `tests/test_pump_core_layout.py` checks that a replica pair moved by one place fails that assertion.

Dummy drains and sources are on T4 and their gates on VBUF, so they carry no current and draw no gate charge from T4. Because netgen drops only devices whose terminals are all shorted, the schematic lists them as `xsense_dummy` (m = 172).

Between rows, a channel holds five met2 tracks (T4, sense_drain, REP, SGATE, VBUF) and an n-tap stripe tied through li to the tap columns on both sides, so every unit is within 5 um of a well tap. REP keeps its track in every channel, although only the channels above rows 13 and 22 take replica drains: with REP only there, its capacitance fell from 455 to 62 fF and the tester's copy error at Voc 1.2 V rose from 0.49 to 2.10% (see the note on REP tracks and the tester copy).

## Results

| Run | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `signoff run signoff/pump_core.toml`, pump_efficiency_extracted (vdd 1.8 V, Voc 2.0 V), before the redraw | extracted | 92.21% | 92.18% | 92.01% |
| the same, after the redraw | extracted | 91.85% | 91.82% | 91.73% |
| the same run, iout_ua after (before: 5.07 at tt) | extracted | 5.05 | 5.05 | 5.04 |
| the same run, vin_min_v to vin_max_v after (before: 0.766 to 1.005 V at tt) | extracted | 0.756 to 0.999 V | 0.768 to 0.994 V | 0.736 to 1.008 V |
| `signoff sim signoff/pump_core.toml pump_eff --corner tt --schematic`, after (before: 97.57%) | schematic | 97.64% | | |
| `signoff sim signoff/foyerpump.toml tester --corner tt --samples 0`, copy_error_pct at Voc 1.2 / 2.0 V, before | extracted pump_core, schematic sensor and bias | 0.476 / 0.421% | | |
| the same, after | extracted pump_core, schematic sensor and bias | 0.494 / 0.231% | | |

The figures before the redraw are the same commands on the layout of commit d4e2923, except the first row, which is the earlier CI run. The same `signoff run` gives zero DRC errors (KLayout deck and Magic's full rules), an LVS match, a passing pex check on the merged netlist and the planted fault caught by LVS. It took 45 s of wall time and 44 s of CPU with `-j 1`.

The efficiency is 0.36 points lower than before the redraw at tt. The bottom plates hold about 60 fF more to VSS and the top plates about 0.15 pF more in all, mostly from the straps and lanes over and beside the rails. VIN's minimum in the C-only extraction moved from 0.766 to 0.756 V. There VIN is one node, so the port is also the switch end.

## Rail bounce

The extraction in CI is capacitance only. `make core-rc` extracts pump_core with `parasitics = "rc"` through its own configuration (`tools/pump_core_rc.toml`), writes a copy of the pump_eff deck that saves every piece of VSS, VBUF and VIN (`tools/rail_bounce.py deck`), runs it at tt and prints the efficiency and each rail's largest excursion from its port over the 12 averaged cycles (`tools/rail_bounce.py report`). VIN's minimum and maximum are also read at its switch end, the pieces that a transistor's drain or source touches. In the C-only extraction VIN is one node, so the vin_min_v and vin_max_v that pump_eff prints there are the switch end too.

| `make core-rc`, tt, Voc 2.0 V, M = 1 | Before the redraw | After |
|---|---|---|
| efficiency_pct | 92.15 | 91.98 |
| iout_ua | 5.068 | 5.057 |
| VSS pieces from the port (mV) | -184.6 to +90.8 | -10.7 to +40.2 |
| VSS wire pieces alone (mV) | -88.4 to +78.7 | -1.5 to +4.7 |
| VBUF pieces from the port (mV) | -49.5 to +6.6 | -28.0 to +6.9 |
| VBUF wire pieces alone (mV) | -41.9 to +1.4 | -6.5 to +2.7 |
| VIN pieces from the port (mV) | -9.9 to +221.8 | -29.7 to +9.7 |
| VIN wire pieces alone (mV) | -8.3 to +221.0 | -3.2 to +8.3 |
| VIN at the switch end (V) | 0.509 to 1.041 | 0.765 to 0.999 |
| Resistors | 18,282 | 16,949 |
| Wall and CPU time of the run | 18.0 and 17.8 minutes | 18.2 and 18.2 minutes |

Magic names the pieces inside a wire `NET__...xnN` and those at a device's contacts `NET__...xtN`. The wire pieces stay within 8.3 mV of their ports, against the script's estimates of 2 to 10 mV at M = 4's peaks. The larger excursions after the redraw are at device terminals, behind the contacts and li of small logic devices: VSS's +40 mV is at the source of drive1_b_n, the PH1 buffer, and VBUF's -28 mV at the source of drive2_a_p, which drives phase2_b. They are part of those devices' own source resistance and are not on any rail.

The run before the redraw is the same deck on the layout of commit d4e2923 (the reservoir 650 um from the input switches at the far end of a 0.3 um VIN track), run by hand before the make target existed. Both runs shared the machine with other jobs.

## Bottom plates and other parasitics

In the redrawn core Magic gives each bottom plate 2.22 to 2.31 pF in all, of which about 0.85 pF to its own top plate (Magic counting the met4 lines over capm as met4 to met3 overlap, in parallel with the 175.7 pF array) and 1.24 pF to VSS, against 1.16 to 1.19 pF to VSS before the redraw. The top plates hold 1.14 to 1.66 pF, 0.14 to 0.21 pF more than before, mostly from their straps and lanes. The nets of the logic and the gate drives hold 2.25 pF in all, against 2.0 pF before.

## MIM instances and the merge

The MIM instances keep `mult`. The kit's model that signoff loads (`libs.tech/combined/continuous/models_capacitors.spice`) declares `sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1` and scales the unit's mismatch by 1/sqrt(w l mult). Only the model under `libs.ref` declares `mf`. An instance with `mf=12 m=12` in a deck built on signoff's own includes gave the same 21.24 pF as one with `mult=12 m=12`, and ngspice said nothing about the unknown `mf`, so `mf` would leave the merged units with the mismatch spread of one unit. The merge writes `mult` and `m` on MIM groups too.

`make extract` moves couplings under 1 fF to VSS (see the note on the CPU cost of the extracted pump_core), except those that touch REP, SGATE or sense_drain (`--keep`), since the copy rests on those nets.

## Simulation cost

Magic writes each drawn unit as its own device. `tools/merge_parallel.py` writes each group of equal parallel devices once with m and mult, summing junction areas, and moves the small couplings to VSS, so that each net keeps its capacitance. signoff's pex check compares this netlist with the schematic and with Magic's capacitance on every run. Before the redraw (commit d4e2923) the figures were as follows.

| Netlist of pump_core | Devices | Capacitors | pump_eff analysis time, 42 cycles | CPU per cycle | efficiency_pct |
|---|---|---|---|---|---|
| Schematic | 153 instances | 0 | 6.3 and 8.9 s | 0.15 to 0.21 s | 97.57 |
| Magic's extraction as written | 1,147 | 1,061 | 320 s | 7.6 s | 92.19 |
| Merged with m | 131 | 1,061 | 18.1 and 20.1 s | 0.43 to 0.48 s | 92.19 |
| Merged, couplings under 1 fF to VSS (used) | 131 | 296 | 9.5 and 11.6 s | 0.23 to 0.28 s | 92.21 |

Each figure is ngspice's `rusage time` for the `tran` of the pump_eff deck that `signoff sim signoff/pump_core.toml pump_eff --corner tt` wrote (with `--schematic` for the first row), run directly with ngspice on a shared machine. The redrawn core extracts as 1,189 devices, merged into 131.

## Failures met

| Seen | Cause | Fix | Run that shows the fix |
|---|---|---|---|
| LVS: sense array W = 760 against 800 | The first pattern had two dummy rows at each end and only 32 inner rows | One dummy row at each end, 34 inner rows, two inner dummy pairs | `signoff run signoff/pump_core.toml --only drc,lvs` |
| Magic LU.2 and LU.3 (diffusion more than 15 um from a tap), 357 places | One tap for each device group, and taps only at the sides of the 42 um wide sense array | Taps at most 8 um apart in the strip, an n-tap stripe in every channel of the sense array | same |
| Magic licon.9 + psdm.5a, 1,152 places | Sense-array gate contacts 0.19 um from the p diffusion, the rule is 0.235 um | Contacts moved 0.045 um down | same |
| met1.4, met1.5 at the tap columns' top ends | The met1 stripe ended at the last mcon | Stripe extended by 0.2 um | same |
| 7.7 pF from each bottom plate to its top plate in the first extraction | Magic counts a met4 sheet over capm as met4 to met3 overlap | met4 lines along the rows and one spine, 0.84 pF left | `signoff extract signoff/pump_core.toml pump_core` |
| Efficiency 0.8 points lower with the dummy gates on T4 | Their gate charge swings with T4 every cycle | Dummy gates on VBUF, `xsense_dummy` in the schematic | `signoff run signoff/pump_core.toml`, 91.45 to 92.19% at tt |
| DRC and LVS failures after adding the VBUF track to the sense array | The lowest channel's fifth track ran into the bottom row's gate contacts | Lowest channel moved 0.5 um down | `signoff run signoff/pump_core.toml --only drc,lvs` |
| `signoff extract` wrote no netlist, only checked the old merged one | With `extracted` set, extract checks that file instead of writing Magic's | `make extract` passes `-D merged=""` | `make extract` |
| The planted output-switch fault of the whole circuit patched only the schematic | The benches now simulate the extracted core, which the patch did not change | The patch also changes the layout script, and its build is `make extract` | `signoff sim signoff/foyerpump.toml pump_eff --corner tt` in a patched copy, -229.6% |
| pump_eff 2.1 times the schematic's CPU time on the merged netlist | 1,061 coupling capacitors, most under 1 fF | Those under 1 fF go to VSS, efficiency moves by 0.02 points | table above |
| VSS up to 185 mV and VIN at the reservoir 222 mV from their ports in the RC run (review findings DR22 and DR23) | 0.3 um rails up to 650 um long shared by switches and logic, the reservoir at the far end of VIN | The redraw described here | `make core-rc`, Rail bounce |
| The first redraw gave 88.61% at tt | Logic risers crossing 60 um of rails, and each gate's NMOS and PMOS 165 um apart | Logic split by function, signal tracks next to the strip | see the note on logic risers across the rails, 91.85% |
| LVS: VSS_logic and VBUF_logic open from their ports | The joining bar ended at the rails' facing edges and the via rows stopped 0.12 um short of them | The bar runs from one rail's centre to the other's | `make extract` |
| Tester copy error 2.10% at Voc 1.2 V, against 0.48% before | REP drawn only in the channels with replica drains, 62 fF instead of 455 fF | REP in every channel again | see the note on REP tracks and the tester copy, 0.49% |
| KLayout capm.2b_a and Magic capm.11, 111 places | The sense array's met3 straps 0.5 um from C4's plate, the rules ask 1.2 and 1.34 um | The sense column starts 2.0 um from the plate, as before the redraw | `signoff run signoff/pump_core.toml --only drc,lvs` |
