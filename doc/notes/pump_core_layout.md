# pump_core layout

pump_core is drawn by `layout/pump_core.py`, a gdstk script with three drawing functions (a multi-finger transistor, a MIM unit array and a via stack) and the placement and wiring of the block written out as tables. `make layout` writes `build/gds/pump_core.gds`. `make extract` runs Magic's extraction through `signoff extract` and merges equal parallel units into `build/extracted/pump_core_merged.spice`, which both configurations simulate. `make plot` draws the picture below with KLayout.

![pump_core layout](../pump_core_layout.png)

## Floorplan

| Region | Contents | Size |
|---|---|---|
| Capacitor field | C1 to C4 left to right, each 5 columns by 20 rows of 29.45 um MIM units on one met3 bottom plate, 1.5 um apart | 608 x 605 um |
| Right column, top | Input reservoir, 12 units of 29.6 um in one column | 30 x 365 um |
| Right column, bottom | Sense array with replica and dummies | 47 x 188 um |
| Channel | 68 met2 tracks at 0.46 um pitch, one for each net of the strip | 31 um high |
| Strip | One row of devices, each group placed under the capacitor that it serves | 476 x 11 um |

The strip holds, from left to right, bottom_in with its g2n and g2p drivers, then for each capacitor its top_in, bottom_gnd, series and link switches with their gate logic, then under C4 the output switch, sense_connect and their gates, and last the enable logic, clock buffers, phase generator, phase-end detectors and the g1n, PH1 and PH2 drivers. Every finger is at most 10 um wide, so a wider device is drawn as equal fingers and written in the schematic as `w/n` with `m = n`. Each device terminal rises on met1 to its net's track. Bottom plates drop to their tracks on met3 straps and top plates on met4 straps. The tracks that run the whole length (g1n, PH2, phase2_b, g2p) lie between quiet tracks (VSS, VBUF, VIN, halt), so that no two of them swing against each other.

The top plates are joined by a 1.2 um met4 line along each row of units and one spine down the middle column. A met4 sheet over the whole array was tried first (see Failures met).

Every NMOS and PMOS group starts and ends with a tap, and a tap is inserted at most 8 um after the last one. Every substrate tap and the reservoir's bottom plate are on VSS, the only ground.

| Port | Layer | Place |
|---|---|---|
| VIN, CLK, EN, OV, STOP, SER1, SER2, SER3, SNS, PH1, PH2, VBUF, VSS | met2 | left end of the net's track in the channel |
| REP, SGATE | met3 | straps on the right side of the sense array |

The area that signoff reports (pump_core.area_um2) is 428,540 um² (0.429 mm²), 7% above the 0.40 mm² budget. The MIM arrays alone, at their unit pitch, take 0.378 mm². The rest is mainly the 31 um channel, which gives each net its own track, and the sense array column, which is 17 um wider than a MIM unit.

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

The two replica pairs (rows 13 and 22, pairs 3 and 4) are point-symmetric about the centre of the array, so the four replica units have the same centroid as the 400 sense units and a linear gradient in any direction cancels in the copy ratio. The two inner dummy pairs (rows 1 and 34) fill the two places that 200 sense pairs leave in a 34 by 6 inner block, and they are also point-symmetric. The outer ring of dummies gives every active unit a neighbour on each side.

Dummy drains and sources are on T4 and their gates on VBUF, so they carry no current and draw no gate charge from T4. Because netgen drops only devices whose terminals are all shorted, the schematic lists them as `xsense_dummy` (m = 172).

Between rows, a channel holds five met2 tracks (T4, sense_drain, REP, SGATE, VBUF) and an n-tap stripe tied through li to the tap columns on both sides, so every unit is within 5 um of a well tap. T4 and sense_drain leave on met3 straps on the left, REP and SGATE on the right.

## Results

| Run | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `signoff run signoff/pump_core.toml`, pump_efficiency_extracted (vdd 1.8 V, Voc 2.0 V) | extracted | 92.21% | 92.18% | 92.01% |
| `signoff sim signoff/pump_core.toml pump_eff --corner tt --schematic` | schematic | 97.57% | | |
| `signoff sim signoff/foyerpump.toml pump_eff --corner tt`, models configuration | extracted | 92.21% | | |
| `signoff sim signoff/foyerpump.toml tester --corner tt --samples 0`, copy_error_pct at Voc 1.2 / 2.0 V | extracted pump_core, schematic sensor and bias | 0.235 / 0.475% | | |

The row sets the buffer to 1.8 V at every corner, ss_cold included. The same `signoff run` gives zero DRC errors (KLayout deck and Magic's full rules), an LVS match (146 devices on each side after netgen merges parallel ones, netlists match uniquely), a passing pex check on the merged netlist, and the planted fault caught by LVS. iout_ua at tt is 5.07 uA on the extraction against 5.37 uA on the schematic. The tester figures are close to the 0.25 / 0.56% that CI gave on the schematic.

## Bottom plates and other parasitics

Magic gives each bottom plate 1.164 to 1.186 pF to VSS, against the 1.1 pF estimate that the schematic carried. Each bottom plate also shows 0.84 pF to its own top plate. That is Magic counting the met4 lines over capm as met4 to met3 overlap. It is in parallel with the 175.7 pF unit array and changes the pump by 0.5% at most. Neighbouring bottom plates couple by 30 fF.

Private runs of the pump_eff deck that signoff wrote (tt, first extraction with the dummy gates still on T4, 91.45% in all) split the loss as follows. Without any extracted capacitor the efficiency is 96.79%, with the bottom-plate capacitors alone 94.54%. The remaining 3.1 points come from the wiring of the nets that swing every cycle (g1n 134 fF, PH2 138 fF, phase2_b 121 fF, g2p 99 fF, and about 50 fF on each net of the phase generator) and from 1.5 pF on T4. Shorter gate tracks would recover part of it. The specification asks for 55%.

## Simulation cost

Magic writes each drawn unit as its own device: 412 MIM units, 593 lvt PMOS units, 142 other transistors and 1,061 capacitors. `tools/merge_parallel.py` writes each group of equal parallel devices once with m, summing junction areas, and moves coupling capacitors under 1 fF (140 fF of the 13.3 pF in all) to VSS, so that each net keeps its capacitance. signoff's pex check compares this netlist with the schematic and with Magic's capacitance on every run.

| Netlist of pump_core | Devices | Capacitors | pump_eff analysis time, 42 cycles | CPU per cycle | efficiency_pct |
|---|---|---|---|---|---|
| Schematic | 153 instances | 0 | 6.3 and 8.9 s | 0.15 to 0.21 s | 97.57 |
| Magic's extraction as written | 1,147 | 1,061 | 320 s | 7.6 s | 92.19 |
| Merged with m | 131 | 1,061 | 18.1 and 20.1 s | 0.43 to 0.48 s | 92.19 |
| Merged, couplings under 1 fF to VSS (used) | 131 | 296 | 9.5 and 11.6 s | 0.23 to 0.28 s | 92.21 |

Each figure is ngspice's `rusage time` for the `tran` of the pump_eff deck that `signoff sim signoff/pump_core.toml pump_eff --corner tt` wrote (with `--schematic` for the first row), run directly with ngspice. The machine was shared with other jobs (load 6 to 12 on 8 cores), so where two runs were made both are given. The extracted core takes 1.7 times the schematic's accepted time points and costs about 1.5 times its CPU per cycle. Moving every coupling capacitor to VSS, or dropping the top-to-bottom plate ones, did not reduce the time points, so they come from the extra capacitance on the nets and not from the couplings.

In the whole circuit the extracted core adds less, because the other blocks dominate. The tracking deck at tt, vdd 1.8 V and Voc 2.0 V (432 cycles, the two runs one after the other, each on one thread) gave:

| Run | Source of pump_core | CPU | Per cycle | power_pct | p_hold_uw |
|---|---|---|---|---|---|
| `signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=2.0 --schematic -j 1` | schematic | 1147 s | 2.65 s | 100.08 | 9.17 |
| `signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=2.0 -j 2` | extracted | 1333 s | 3.09 s | 100.20 | 8.64 |

Both settled at M = 1 with no unknown logic output. The per-cycle figures are about twice the 1.3 s in the note on simulation time, which was measured on a less loaded machine, so compare the two rows with each other only.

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

A scratch cell with one transistor of each kind, one MIM unit and one via stack was not drawn separately. The whole block was checked from its first version, and the failures above were fixed on it.
