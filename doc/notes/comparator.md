# Comparator

The comparator is a continuous-time, two-stage design in weak inversion. An NMOS pair takes VINT (INP) and VREF (INN) at a common mode of 1.2 V, which is within 0.4 V of a 1.6 V buffer, so an NMOS pair with lvt PMOS loads is used. A PMOS common-source stage with a unit-current sink follows, and an inverter drives OUT to the VBUF rail for the logic input.

## Sizing

| Device | Size (um) | Reason |
|---|---|---|
| xtail | 2/4 nfet | two bias units, 20 nA |
| xinp, xinn | 4/2 nfet | weak inversion, 8 um² for about 2 mV sigma |
| xload, xmirror | 1/1 pfet_lvt | standard PMOS leaves the pair too little drain voltage at ss_cold 1.6 V |
| xgain | 1/2 pfet_lvt | small gate for speed, long enough to stay off at ff_hot |
| xsink | 2/4 nfet | two bias units |
| xout_n, xout_p | 0.42/0.5, 1/0.5 | output inverter, long channel against crossover current |
| xpair_dummy_load, xpair_dummy_first | 2/2 nfet, m = 2 each | end dummies of the drawn cross-quad, off |
| xload_dummy_load, xload_dummy_first | 1/1 pfet_lvt | end dummies of the drawn loads, off |

An earlier cut used a 4/2 gain device matched to the loads. Its 70 fF gate slowed the first stage to a 4.4 us delay. A 1/0.5 device was quick but leaked more than the 20 nA sink at ff_hot, so OUT never rose. The 1/2 device fixes both.

## Results

The figures of this table come from a private deck with the bias replaced by 10 nA unit diodes. INP steps from 0 to 1.1 V and then ramps at 10.3 mV/us (1.2 V over 7 clock cycles) across INN = 1.2 V. The offset is the DC trip point less 1.2 V, without mismatch, and the cut had no dummies.

| Corner | Offset (mV) | Delay (us) | Current, INP low / high (nA) |
|---|---|---|---|
| tt, 1.8 V, 27 C | -2.9 | 1.47 | 26.8 / 23.9 |
| ss_cold, 1.6 V, 0 C | -2.4 | 1.15 | 27.7 / 24.8 |
| ff_hot, 1.8 V, 70 C | -7.6 | 1.05 | 28.7 / 23.7 |

Near balance, both stages carry their full 20 nA, so the current peaks at 40 nA. That is within the 60 nA budget.

## Sign-off

benches/comparator_trip.sp drives INP (VINT) from 1.0 V at 1 mV/us across VREF and reads the trip as
the offset (offset_mv), then ramps it as a short trial does (1.2 V in 5 clock cycles) and reads the
delay from the VREF crossing to OUT at 0.9 V (delay_us). The bias is the project's own block.
`signoff run signoff/comparator.toml` holds the row comparator_offset_extracted, the offset within
plus or minus 12 mV on the extracted comparator at tt, ss_cold and ff_hot. A trip away from VREF scales
every count of a search alike, and 12 mV (1% of VREF) moves the lowest trial (25.6 cycles at the high
MIM corner) by a quarter of a cycle of the 4.4 that the sense window leaves under the cap.

| Corner | offset_mv, extracted | delay_us, extracted | offset_mv, schematic | delay_us, schematic |
|---|---|---|---|---|
| tt | 3.32 | 3.43 | -0.08 | 1.99 |
| ss_cold | 3.76 | 3.02 | 0.49 | 1.70 |
| ff_hot | -1.84 | 2.97 | -4.75 | 1.59 |

The schematic figures are from `signoff sim signoff/comparator.toml comparator_trip --corner
tt,ss_cold,ff_hot --schematic`. The extracted comparator is slower because of the wiring on the first
stage's output (see the note on the sensor and comparator layout), and at 1 mV/us its extra delay also
reads as offset.
