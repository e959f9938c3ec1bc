# Sensor and comparator layout

The sensor and the comparator are drawn by `layout/sensor.py` and `layout/comparator.py`, two short
gdstk scripts on the shared primitives in `layout/primitives.py`. `make layout` writes
`build/gds/sensor.gds` and `build/gds/comparator.gds`. Both blocks are judged by their own
configurations (`signoff/sensor.toml` and `signoff/comparator.toml`), and the whole-circuit
configuration simulates them extracted.

## Floorplan

Each block is two strips of devices that face each other across two met2 channels. The lower strip
is drawn upright. The upper strip is drawn upright in a scratch cell and mirrored above the channels,
so its terminals drop to their channel while the lower strip's rise to theirs, and no riser of one
strip crosses a riser of the other. Each channel holds one track for every net of its strip, and a net
that both channels carry is joined by a met3 strap. Every device terminal reaches its track on met1.
Every group of devices starts and ends with a tap, a tap follows at most 8 um after the last one, and a
row longer than that gets a tap stripe under its whole length.

| Block | Region | Contents |
|---|---|---|
| sensor | lower strip | mode and phase gates (NMOS), OTA tail and its switch, OTA pair, gate bias sink and switch, reset switch, then 20 of the 40 gate reference units |
| sensor | upper strip | mode and phase gates (PMOS), OTA loads, hold switch, park devices, cascode, steering switches, gate level shift, follower and load, then the other 20 gate reference units |
| sensor | right of the strips | C_int (one 38.7 um MIM unit), then the hold capacitor (one 16 um unit) |
| comparator | lower strip | first row of the input pair, tail, second-stage sink, output NMOS |
| comparator | upper strip | second row of the input pair, loads, gain device, output PMOS |

C_int is centred on the VINT track and the hold capacitor on the G track, so each top plate is reached
by a straight met4 line from a via 2 um outside its bottom plate. The bottom plates are reached by met3
from a via 2 um outside them. Both capacitors keep their schematic size, since a 38.7 um unit is inside
the kit's 40 um capm limit. The model reads C_int from the sensor's netlist as one device.

## Matching

| Block | Devices | Drawing |
|---|---|---|
| sensor | OTA pair (xin_ref A, xin_rep B), nfet 2/1 each | one row D A B B A D of w = 1 fingers about a common centroid, sources on TAIL |
| sensor | OTA loads (xload A, xload_out B), pfet_lvt 1/1 each | one row D A B B A D of w = 0.5 fingers, sources on VBUF |
| sensor | gate reference (xgate_ref), 40 units of pfet_lvt 2/2 | the sense array's unit (w = 2, l = 2, pairs sharing a drain column) in two rows of 20 units, each with a dummy unit at both ends |
| comparator | input pair (xinp A, xinn B), nfet 4/2 each | cross-quad of w = 2 fingers: A B in the lower strip, B A straight above it in the upper strip, a dummy at each end of both rows |
| comparator | loads (xload A, xmirror B), pfet_lvt 1/1 each | one row D A B D about their shared VBUF source |

A dummy shares its inner diffusion column with the drain of the device beside it, so its drain and
source are on that drain, its gate is on the rail that keeps it off, and its body is the rail of its
kind. netgen drops only devices whose terminals are all shorted, so these dummies are in the schematics
(xin_dummy and xload_dummy in the sensor, xpair_dummy_load, xpair_dummy_first, xload_dummy_load and
xload_dummy_first in the comparator). The gate reference's dummies are wholly on VBUF, so LVS drops them
and the schematic does not list them. The sensor's OTA dummies sit on MIRROR, the low-impedance diode
side, and the OTA output OUT carries none.

The sensor loads' fingers of w = 0.5 fall in another width bin of pfet_01v8_lvt than the schematic's
w = 1. Both loads are split alike, so the mirror ratio is kept, and the extracted loop margin below
includes the effect.

## Loop break

The hold switch's output (SAMPLE) and the cascode gate with the hold capacitor (G) are separate ports
of the sensor. The top netlist and every testbench that holds the sensor join them with one net
(SENSE_HOLD), and benches/sensor_loop.sp puts its series voltage probe between them and its shunt
current probe into G. The sensor therefore holds no ideal element, and the loop margin is measured on
the extracted block.

## Rails

Each script lists the peak current, width and allowed drop of every rail and every switch-current path,
and asserts the drop when it draws. The peak currents are ff_hot figures of the kit's devices fully on
(a plain ngspice operating point at ff, 70 C, 1.8 V). The drop is the peak current along the net's
whole met2 length in both channels, which overstates it, since the current enters and leaves along the
track. The sheet resistance of met2 is taken as 0.125 Ohm per square.

| Block | Rail | Peak current | Source of the peak | Length | Width | IR at the peak | Allowed |
|---|---|---|---|---|---|---|---|
| sensor | VSS | 0.70 mA | reset switch (nfet 1/0.15, 0.50 mA from 1.2 V) and a NAND pull-down (0.23 mA) | 151.4 um | 2.0 um | 6.62 mV | 10 mV |
| sensor | VBUF | 0.40 mA | three NAND pull-ups (pfet 0.42/0.15, 0.12 mA each) and both park devices as SNS falls | 298.9 um | 2.0 um | 7.47 mV | 10 mV |
| sensor | VINT | 0.50 mA | reset switch discharging C_int | 157.4 um | 1.0 um | 9.84 mV | 20 mV |
| comparator | VSS | 0.10 mA | output NMOS (nfet 0.42/0.5, 0.104 mA) | 44.7 um | 0.6 um | 0.93 mV | 3 mV |
| comparator | VBUF | 0.10 mA | output PMOS (pfet 1/0.5, 0.060 mA) | 18.6 um | 0.6 um | 0.39 mV | 3 mV |

Every other net carries bias or copy currents of at most 0.1 uA, or gate charge only, on 0.3 um
tracks. The extraction that CI simulates is capacitance only, so these drops reach no row.

## Ports

Every port is labelled on its met2 track in the top cell, at the left end of the track. A port that the
block does not use (PH1 of the sensor, VBP of the comparator) is labelled on a short met2 stub of its
own. VSS is the only net on the substrate taps.

| Block | Ports, in schematic order |
|---|---|
| sensor | REP SGATE PH1 PH2 SNS RST TST VINT IPAD SAMPLE G VBN VBP VBUF VSS |
| comparator | INP INN OUT VBN VBP VBUF VSS |

## Results

| Figure | sensor | comparator |
|---|---|---|
| Area (signoff's CELL.area_um2) | 10,944 um² (215.0 x 50.9 um) | 676 um² (34.7 x 19.5 um) |
| DRC, KLayout and Magic | no error | no error |
| LVS | 38 devices and 15 ports match | match |
| Wiring capacitance (CELL.wiring_fF) | 779 fF (merged netlist), 746 fF (Magic's) | |

The sensor's area is set by its strips (122 um below and 148 um above) and by C_int. The gate
reference alone takes 2 x 57 um of strip.

**Sensor loop margin.** signoff/sensor.toml judges the extraction merged by `make extract` (see
Whole circuit below), and its pex check holds the merged netlist to the schematic. The row
sensor_phase_margin_extracted read 84.78 deg at tt, 85.27 at ss_cold and 89.60 at ff_hot in
`signoff run signoff/sensor.toml`. The table compares Magic's own netlist (an earlier run of the same
command, before the merge) with `signoff sim signoff/sensor.toml sensor_loop --corner tt,ss_cold,ff_hot
--schematic`, at T4 currents of 0.965, 1.93 and 9.72 uA:

| Corner | Extracted pm_deg | Extracted margins | Crossover | Schematic pm_deg | Schematic margins |
|---|---|---|---|---|---|
| tt | 85.05 | 85.1 / 86.9 / 88.9 deg | 181 to 205 kHz | 88.34 | 88.3 / 89.5 / 90.8 deg |
| ss_cold | 85.50 | 85.5 / 87.4 / 89.6 deg | 164 to 180 kHz | 88.29 | 88.3 / 89.6 / 91.2 deg |
| ff_hot | 89.66 | 98.8 / 92.7 / 89.7 deg | 149 to 219 kHz | 92.27 | 103.4 / 96.8 / 92.3 deg |

The wiring on G and OUT lowers the crossover by about 10% and the margin by about 3 degrees. Merging
moves couplings below 1 fF to VSS and costs another 0.3 degrees at tt.

**Comparator trip.** `signoff run signoff/comparator.toml` (extracted) against
`signoff sim signoff/comparator.toml comparator_trip --corner tt,ss_cold,ff_hot --schematic`:

| Corner | Extracted offset_mv | Extracted delay_us | Schematic offset_mv | Schematic delay_us |
|---|---|---|---|---|
| tt | 3.32 | 3.43 | -0.08 | 1.99 |
| ss_cold | 3.76 | 3.02 | 0.49 | 1.70 |
| ff_hot | -1.84 | 2.97 | -4.75 | 1.59 |

The extracted comparator is 1.3 to 1.4 us slower on the fast ramp. The first stage's output (first)
carries about 12 fF of wiring and dummy junctions beside the gain device's gate, and the stage runs on
10 nA. The offset is read on a 1 mV/us ramp, so the extra delay also reads as about 3.4 mV of offset.
The delay stays under a quarter of a clock period and lengthens every trial of a search alike. In the
first drawing OUT's track lay beside second's in both channels, and their 1.6 fF of coupling worked as
Miller feedback on the 20 nA second stage (delay 3.50 us at tt). OUT now runs between VSS and a quiet
track, which took 0.07 us off at tt.

**Whole circuit.** The whole-circuit configuration simulates the sensor's extraction merged as
pump_core's is (`make extract` runs `tools/merge_parallel.py` on it), so the 40 gate reference units
become one device with m and mult as in the schematic: 39 devices and 85 capacitors instead of Magic's
91 and 177. signoff/sensor.toml signs off on the same merged netlist. signoff extracts the comparator
itself. The runs below were made at tt with `make rtl layout extract` done. Runs marked "Magic's own
sensor netlist" were made before the merge, and runs marked "layout keys taken out" used a copy of
signoff/foyerpump.toml in build/ without the sensor's and comparator's [[cell]] entries.

| Run | Netlists | Result |
|---|---|---|
| `signoff sim signoff/foyerpump.toml sensor_loop --corner tt,ss_cold,ff_hot` | merged extracted sensor | pm_deg 84.78 (tt), 85.27 (ss_cold), 89.60 (ff_hot) |
| the same with Magic's own sensor netlist | extracted sensor | pm_deg 85.05 |
| the same with the sensor's and comparator's layout keys taken out | schematic sensor | pm_deg 88.34 |
| `signoff sim signoff/foyerpump.toml tester --corner tt --samples 0 -j 2` | extracted pump_core, merged extracted sensor | copy_error_pct 0.566% at Voc 1.2 V (M = 1 to 4: -0.46 / 0.00 / 0.09 / 0.57%), 0.325% at Voc 2.0 V (0.20 / 0.14 / 0.21 / 0.33%) |
| the same with Magic's own sensor netlist | extracted pump_core and sensor | 0.567% at Voc 1.2 V, 0.318% at Voc 2.0 V |
| the same with the sensor's and comparator's layout keys taken out | extracted pump_core, schematic sensor | 0.479% at Voc 1.2 V (-0.48 / -0.16 / -0.04 / 0.20%), 0.403% at Voc 2.0 V (0.23 / 0.11 / 0.15 / 0.40%) |
| `signoff sim signoff/foyerpump.toml tester --corner tt --samples 0 -j 2 --schematic` | all schematic | 1.624% at Voc 1.2 V, 0.566% at Voc 2.0 V |

The two tester runs at Voc 1.2 and 2.0 V took 74 s of wall time and 138 s of CPU with the merged
sensor, 72 s and 138 s with Magic's netlist, and 67 s and 126 s with the schematic sensor, on a machine
that other runs shared. The model bench (`signoff sim signoff/foyerpump.toml model --corner tt --at
voc=2.0`) reads C_int as 3.019 pF from the merged netlist and met its three rows (model_agreement
1.08%, model_net_power 82.26%, model_window_tracking 100%) in 93 s.

The main job, `signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=2.0`,
settled on M = 1 with power_pct 100.16% (hold power 8.600 uW) on the extracted pump_core, sensor and
comparator, and on M = 1 with 100.25% (8.594 uW) with the sensor and comparator as schematics. The runs
took 626 s of wall time and 617 s of CPU, against 584 s and 577 s, so the two drawn blocks add about 7%
to a whole-circuit run.

**Planted integrator fault.** The model takes C_int from the sensor's extracted netlist, so the
integrator fault (tests/faults/integrator_first_size.patch) sets the old 4.5 pF size in the layout
script as well as in the schematic, and its build is `make sensor-netlist`. In a patched copy of the
project, `make sensor-netlist` followed by `signoff sim signoff/foyerpump.toml model --corner tt --at
voc=2.0` read model_window_tracking 0% (the row asks at least 85%). Only tt was run.

## Failures met

| Seen | Cause | Fix |
|---|---|---|
| psdm.1 and nsdm.1 (0.38 um) beside each row's tap stripe, KLayout | the stripe's implant ended 0.25 um from the implant of the tap column before the row | stripe moved 0.33 um further below the row |
| li.5 at the end of each tap stripe, KLayout and Magic | the stripe's li ended flush with its first and last licon | li carried 0.08 um past both end licons |
| capm.2b_a, capm.11 and capm.8/via2.4 at both capacitors | plate vias 1 um from the capacitor, and the bottom-plate via under capm | every plate via 2 um outside its capacitor, bottom plates reached by met3 |

Each was seen in `signoff run signoff/sensor.toml --only drc,lvs`, and the next run of the same
command reported no error. The comparator's first run had none.
