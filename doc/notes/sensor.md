# Sensor

The sensor turns the pump's output current during a trial into a count. While SNS is high, pump_core
turns its wide output switch off and passes the output in phase 2 from T4 through 400 lvt PMOS units
(w = 2, l = 2, 20 instances of m = 20) into VBUF. Four more units of the same size (xreplica0 to 3)
share their gate SGATE and source T4 and drain into REP, so they carry 1/101 of the current that
leaves T4. The sensor holds REP at VBUF with a regulated cascode, biases SGATE, and integrates the copy
on C_int. The comparator trips VINT against VREF, and the count is N = C_int VREF K / (I_out T) with
K = 101 and T the 60 kHz clock period.

## Operation

**Gate bias.** While SNS is high, SGATE sits one array unit's VSG at a reference current of 0.25 nA
below VBUF. A unit at current I_unit then drops n Vt ln(I_unit / 0.25 nA) from T4 to VBUF, 0.10 to 0.12 V
at the lowest trial current and 0.16 to 0.18 V at M = 1 and Voc 2.0 V (tt), where a gate at VBUF would cost a whole
VSG (about 0.3 V). The drop is the extra voltage that the ladder drives during a trial, so keeping it
small against VBUF/(M + 1) keeps a trial's ranking of M close to the hold state's. Because the
reference is a unit of the same kind, the drop tracks process and temperature. At ff_hot a unit
leaks about 0.5 nA at VSG = 0, more than the reference, so SGATE stays near VBUF there and the units
drop their own VSG, which at ff_hot is only 0.09 to 0.16 V.

The reference is 40 units (xgate_ref) fed with one 10 nA bias unit through a level shift (xgate_shift)
that matches one unit of the PMOS follower (xgate_follow) at the same current, so the follower places
SGATE at the reference gate. SGATE carries the gate capacitance of 404 units, and phase 2 pulls it up
through that capacitance (about a quarter of T4's rise once the units conduct). The follower sinks
that charge at once, and its 30 nA load restores SGATE in phase 1. While SNS is low, xgate_park ties
SGATE to VBUF and xgate_park_low turns the follower off, so the array and replica have VSG = 0 and
the sensor draws only leakage.

**Copy loop.** A small OTA compares REP with VBUF and drives the cascode gate G through a hold switch
that is closed only in phase 2 while SNS is high. In phase 1 the replica carries no forward current, the switch opens and a
0.5 pF MIM holds G, so the loop never rails. The units and the replica see the same VSD, so the copy
ratio holds whether or not they are saturated, and REP's error moves the copy only through the
units' output conductance. COPY goes to VINT with TST low or to IPAD with TST high, and nowhere while
SNS is low. C_int is held at VSS while RST is high.

In phase 1 T4 falls to VIN while REP stays near VBUF, so the replica conducts backwards with
VSG = VBUF - SGATE and pulls REP down by about 0.2 V. The replica recharges REP at the start of the
next phase 2, which costs the copy a charge of a few fC each cycle (about 5.6 fC at M = 2 and 7.9 fC
at M = 3 and Voc 1.0 V, estimated from the tester bench's copy errors). A similar charge for every M
lengthens the weaker trials most, so it keeps their order, but it lengthens the lowest trial by 3.5%.

## Ports

| Port | Level | Function |
|---|---|---|
| REP | near VBUF | replica drain from pump_core |
| SGATE | VBUF - 0.15 V while SNS is high, VBUF otherwise | gate of the sense array and replica in pump_core |
| PH1, PH2 | 0/VBUF | pump phases (only PH2 is used) |
| SNS | 0/VBUF | turns the OTA and the gate bias on and enables the steering |
| RST | 0/VBUF | holds VINT at VSS |
| TST | 0/VBUF | steers the copy to IPAD |
| VINT | 0 to 1.2 V | integrator node, to the comparator |
| IPAD | 0.5 to 1.2 V | copy into the tester |
| SAMPLE | | hold switch output, joined to G by the level above |
| G | | cascode gate and hold capacitor, joined to SAMPLE by the level above |
| VBN | | bias, 10 nA per unit nfet w = 1 l = 4 |
| VBP | | bias, 10 nA per unit pfet w = 1 l = 4 |

## Sizing

The unit figures come from an ID-VSG sweep of one pfet_01v8_lvt w = 2 l = 2 in plain ngspice at VSD
0.1 V (the kit's gm/ID table uses w = 5, and the kit bins lvt devices by width). The unit reaches
0.25 nA at VSG 0.16 V (tt), 0.31 V (ss_cold) and below 0 V (ff_hot, 0.5 nA at VSG = 0), with a
slope of about 36 mV per e-fold (n = 1.4) at tt.

| Device | Size (um) | Reason |
|---|---|---|
| xgate_ref | pfet_lvt 2/2, m = 40 | array unit at 10 nA / 40 = 0.25 nA, so the array drops about 0.1 V at 4.8 nA a unit (lowest trial, phase-2 mean) |
| xgate_shift | pfet 1/1 | matches one follower unit at 10 nA, so SGATE sits at the reference gate |
| xgate_sink | nfet 1/4 | one bias unit, 10 nA |
| xgate_follow | pfet 1/1, m = 3 | three follower units at 30 nA, about 1 V of VSD at ss_cold 1.6 V |
| xgate_load | pfet 1/4, m = 3 | three bias units, 30 nA, restores SGATE within a phase |
| xgate_park | pfet 1/0.5 | charges the 404 gates to VBUF within a cycle after SNS falls, pA while off |
| xtail | nfet 6/4 | six bias units, 60 nA while SNS is high |
| xin_ref, xin_rep | nfet 2/1 | weak inversion near 15 nA/um, small gate on REP |
| xload, xload_out | pfet_lvt 1/1 | leave the pair 0.3 V of drain voltage at ss_cold |
| xin_dummy, xload_dummy | nfet 1/1, pfet_lvt 0.5/1, m = 2 each | end dummies of the drawn pair and loads, off (note on the sensor and comparator layout) |
| xhold | MIM 16 x 16 | 0.5 pF, loop crossover near 200 kHz |
| xcascode | pfet_lvt 10/2 | fits the OTA's output range at ss_cold and leaks under 4 nA at ff_hot |
| xcint | MIM 38.7 x 38.7 | 3.0 pF, sense window below |
| switches and gates | 0.42 to 1 / 0.15 | minimum |

## Sense window

The logic counts from the release of the integrator until the synchronised comparator output rises,
so a trial that reaches VREF after N cycles reads ceil(N) + 2, and it must read at most 32. The count
therefore holds the best M at Voc 1.0 V if N stays at or below 30 with the largest C_int and the
lowest copy, and M = 1 and M = 2 at Voc 2.0 V stay a count apart if their N differ by at least one.

N I = C_int VREF K / T = C_int x 1.2 V x 101 x 60 kHz. The MIM of 38.7 x 38.7 um is 3.025 pF in the
kit's typical model (2.0 fF/um² and 0.19 fF/um of edge), 3.396 pF at the high corner and 2.668 pF at
the low corner, so N I is 22.0, 24.7 and 19.4 uA. The trial currents below are the T4 currents of the
tester bench (cell, sensor branch, drivers and pad) with the sensor on, and the counts are N I over
them.

| Trial | T4 current | N, typical C_int | N, high C_int | N, low C_int |
|---|---|---|---|---|
| Voc 1.0 V, M = 2 (best) | 0.965 uA | 22.8 | 25.6 | 20.1 |
| Voc 1.0 V, M = 3 | 0.935 uA | 23.5 | 26.4 | 20.7 |
| Voc 2.0 V, M = 1 (best) | 4.86 uA | 4.53 | 5.08 | 3.99 |
| Voc 2.0 V, M = 2 | 3.95 uA | 5.57 | 6.25 | 4.91 |

Currents from `signoff sim signoff/foyerpump.toml tester --corner tt --at voc=1.0,2.0 --samples 0`
(schematic).

At Voc 1.0 V and the high C_int the best trial needs 25.6 cycles against the 30 allowed, so the copy
may read 14.7% low before the trial misses the cap. The tester bench already reads the copy 3.5% low
at Voc 1.0 V and M = 2 (the replica's phase-1 charge), which leaves 11.6% for mismatch. At Voc 2.0 V
M = 1 and M = 2 are 1.04 counts apart at the typical C_int and 0.92 at the low one. Where they fall
into the same count, the tie keeps M = 1, which is the better M there, so the choice is still right.

The two ends pull C_int apart. A larger C_int separates M = 1 and M = 2 at Voc 2.0 V further but lets
the lowest trial miss the cap. With the trial ratio of 1.23 between M = 1 and M = 2 at Voc 2.0 V, the
ratio of 5.04 between M = 1 at Voc 2.0 V and the best trial at Voc 1.0 V and the MIM spread of
3.396 / 2.668 = 1.27, one count of separation at the low C_int and a trip at the high C_int need
4.35 x 5.04 x 1.27 = 27.9 of the 30 cycles before any copy error. The 3.5% that the copy already reads
low at Voc 1.0 V raises that to 28.9, which leaves plus or minus 2% for mismatch, and the copy spreads
more than that (see Results). 3.0 pF holds the trip at Voc 1.0 V, the condition that stops the pump
when it fails, and gives up the one-count separation at Voc 2.0 V at the low MIM corner only. Holding
both with the mismatch spread needs a second C_int range, which is an architecture change. The
comparator's delay and the reset switch's charge are not in these counts.

## Results

Figures are from the schematic unless a run says extracted.

**Loop margin.** The loop is broken between the ports SAMPLE and G, which the level above joins.
benches/sensor_loop.sp puts a zero-valued voltage probe between them and a zero-valued current probe
into G, and measures the loop gain at G by Tian's double injection. It holds phase 2 with the drawn
array and replica (see the note on the sensor loop bench) and a current source into T4 at 1.93 uA (the
lowest trial), 0.965 uA (the tail of its phase) and 9.72 uA (M = 1 at Voc 2.0 V), and prints the worst
margin. Runs: `signoff sim signoff/sensor.toml sensor_loop --corner tt,ss_cold,ff_hot --schematic` for
the schematic and `signoff run signoff/sensor.toml` for the extracted sensor with its parallel units
merged (sensor_phase_margin_extracted).

| Corner | pm_deg (worst) | Margin at 0.965 / 1.93 / 9.72 uA | Crossover | T4 - VBUF at 0.965 / 1.93 / 9.72 uA | VBUF - SGATE | Extracted pm_deg |
|---|---|---|---|---|---|---|
| tt | 88.34 | 88.3 / 89.5 / 90.8 deg | 205 to 230 kHz | 0.079 / 0.103 / 0.164 V | 0.156 V | 84.78 |
| ss_cold | 88.29 | 88.3 / 89.6 / 91.2 deg | 188 to 204 kHz | 0.084 / 0.107 / 0.166 V | 0.296 V | 85.27 |
| ff_hot | 92.27 | 103.4 / 96.8 / 92.3 deg | 162 to 241 kHz | 0.043 / 0.064 / 0.126 V | 0.037 V | 89.60 |

At ss_cold the units keep 4.5 Vt across them at the lowest trial's mean current. At ff_hot a unit
leaks more at VSG = 0 than the reference carries, so SGATE sits only 37 mV below VBUF and the units
drop their own VSG, 43 mV at the tail of a phase. That is below saturation, and REP's 7 mV error
then moves the static copy by 8.7% (1.04 nA against 9.55 nA). At 1.93 and 9.72 uA the static copy is
within 2.7% at every corner.

**Tracking.** The search settles on the best M from Voc 1.0 to 2.0 V at tt (whole circuit,
`signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=V`, runs of two Voc
each with `-j 2`):

| Voc | Settled M | Hold power | Fixed M = 1 / 2 / 3 / 4 | power_pct |
|---|---|---|---|---|
| 1.0 V | 2 | 1.339 uW | 0.033 / 1.337 / 1.182 / 0.890 uW | 100.19 |
| 1.2 V | 2 | 2.435 uW | 1.815 / 2.435 / 1.928 / 1.452 uW | 100.02 |
| 1.5 V | 1 | 4.516 uW | 4.508 / 4.081 / 3.047 / 2.294 uW | 100.19 |
| 2.0 V | 1 | 8.974 uW | 8.966 / 6.826 / 4.913 / 3.697 uW | 100.08 |

The note on tracking at the bottom of the window has Voc 1.0 V at ss_cold and ff_hot.

## Tester bench

benches/tester.sp steps M from 1 to 4 in one transient (27 cycles each, settled for 15 and averaged
over 12). The scaled output is the T4 current over 101. The T4 current is the net current into the
cell, plus the sensor and bias current (on their own branch of the buffer), plus the pad current,
plus the pump's driver current. The driver current comes from a second pump_core whose VIN is held at
VBUF/(M + 1) and whose SGATE is tied to its own buffer, so T4 reaches VBUF in phase 2 and no output
flows. `benches/copy_error.py` forms the errors and the worst.

## Design failures met

| Seen | Cause | Fix or state |
|---|---|---|
| Replica carried 2.5 times its share | width binning of the lvt PMOS (stand-in w = 100 against w = 1) | units of one width, repeated |
| Copy 8 to 10% low at 1 to 2 uA peaks | REP rose 170 mV above VBUF at the start of phase 2, and the held gate could not follow | 60 nA tail instead of 30 nA |
| DC loop gain 0.4 at ff_hot | an lvt cascode at l = 0.5 leaked 276 nA at VSG = 0 | lvt cascode at l = 2 |
| No crossover at ss_cold | a standard cascode needed 0.77 V of VSG, beyond the OTA's output range | same fix |
| Copy mismatch up to 44% | one-unit replica against an array with one mismatch draw | four-unit replica, 400-unit array (note on replica mismatch) |
| Search kept M = 2 at Voc 1.5 V (87.9%) | the array's 0.3 V drop during a trial | SGATE bias (note on the trial bias) |
| No trip at Voc 1.0 V, STOP | C_int of 4.5 pF too large for the lowest trial | C_int of 3.0 pF (note on no trip at Voc 1.0 V) |
| Loop margins of a device not in the design | sensor_loop held a one-unit w = 1 replica | bench holds the drawn array and replica (note on the sensor loop bench) |

**Tester copy.** Copy error of the pad against the T4 current over 101, with M forced to 1 to 4
(`signoff sim signoff/foyerpump.toml tester --corner tt,ss_cold,ff_hot --at voc=1.2,2.0 -j 2`,
schematic; ss_cold runs at its own 1.6 V buffer). That run also went on to mismatch samples at ss_cold
and ff_hot, which the rows do not ask for, so it was stopped once the nominal runs and the 10 samples
at tt were done, and the figures here were formed by benches/copy_error.py from each run's
averages.dat:

| Corner | Voc 1.2 V, M = 1 / 2 / 3 / 4 | Worst | Voc 2.0 V, M = 1 / 2 / 3 / 4 | Worst |
|---|---|---|---|---|
| tt | -1.5 / -0.8 / -5.0 / -6.0% | 5.97% | 0.4 / -0.1 / -0.5 / -0.5% | 0.54% |
| ss_cold | 0.2 / -0.5 / -0.8 / -1.5% | 1.49% | 0.6 / 0.1 / -0.7 / -1.1% | 1.12% |
| ff_hot | -1.0 / -2.7 / -5.5 / -8.5% | 8.53% | 0.3 / -1.4 / -2.6 / -4.4% | 4.39% |

With SGATE at VBUF the worst at tt was 0.25% at Voc 1.2 V. The copy now reads low at the smaller
currents because of the replica's charge in phase 1 (see Operation). At ff_hot the error is about as
large as before (10.5% at Voc 1.2 V with the gate at VBUF), probably because there the unit's own
leakage (0.5 nA at VSG = 0) already made the replica conduct backwards in phase 1 (not isolated).

At Voc 2.0 V the ff_hot trial currents are 4.97 uA (M = 1) and 4.01 uA (M = 2), so at the low MIM
corner of ff_hot the two counts are 3.91 and 4.84, 0.93 apart.

Over 10 fixed-seed mismatch samples at tt (same run), the worst copy error per sample is 3.2 to 11.1%
at Voc 1.2 V and 1.6 to 9.4% at Voc 2.0 V, within the 15% row. At Voc 2.0 V and M = 1 the copy spreads
from 6.0% low to 9.4% high. Taken at the sense window's Voc 1.0 V end, the lowest sample (7.6% low at
M = 2 and Voc 2.0 V) with the 3.5% already low and the high MIM gives 25.6 / 0.89 = 28.8 cycles, a count
of 31, inside the cap.

**An offset current into C_int (analysed, not built).** A constant current I0 into the integrator
beside the copy makes the count N = C_int VREF K / ((I_out + I0) T). It keeps the order of the trials
and narrows the ratio of counts between the two ends of the window, so a larger C_int fits. With the
currents of the table, the MIM corners, the copy 3.5% low and 11.6% of mismatch either way, and C_int
set so that the lowest trial at the high MIM corner just reads 30, the worst separation of M = 1 and
M = 2 at Voc 2.0 V and the count of a trial with no current (which must stay above 30, or STOP is
never raised) come out as below. I0 is given as a share of the lowest trial's T4 current (0.965 uA,
so 0.8 is about 7.6 nA into C_int) and spreads by the amount shown, since the bias unit's current moves
from 8.9 to 13.1 nA over the corners. This is arithmetic on the table's figures, not a simulation.

| I0 | Spread of I0 | Worst separation | Count with no trial current |
|---|---|---|---|
| 0 | | 0.85 | none |
| 0.8 | 0 | 1.22 | 48.7 |
| 0.8 | 20% | 1.04 | 36.7 |
| 1.2 | 20% | 1.08 | 29.7 (no STOP) |

With the bias spread the gain is about a fifth of a count (0.19 where STOP is still raised), the count
with no trial current falls to 36.7, 6.7 above the 30 that a trip needs, and the count no longer
follows the architecture's N = C_int VREF K / (I_out T), so the model and a fresh review would both
have to follow. The range bit remains the fix.
