# RUN pulses at the EN trip on a fast ramp

## Seen

With the enable comparator fixed (see the note on the early enable at ss_cold) and the RUN comparator
unchanged, the new 2 V/ms ramp of the enable_trip bench gave `release_fast_v` of 0.982 V and 0.990 V in
mismatch samples 6 and 8 at ss_cold (`signoff sim signoff/foyerpump.toml enable_trip --corner ss_cold`,
schematic). In sample 6 RUN rose for about 40 us at a buffer near 1.0 V, just after EN rose, and fell
again. In the whole circuit such a pulse would release the logic's reset for a few clock cycles below
the 1.4 V that the release window allows.

## Cause

The RUN comparator has the same structure as the enable comparator, and on a fast ramp its mirror
is as starved: at a 0.95 V buffer SENSE_RUN sat near 0.55 V, so its second stage already had about
0.4 V of VSG and only its tail-derived load held RUN low. When EN trips, SENSE_EN and TAIL_EN swing
fast and couple into DIODE, which biases every tail and load, and the short dip of RUN's load current
let RUN through.

## Fix

The RUN tail (`xmn_tail_run`) is now l=2 instead of l=4, about twice the current, so the RUN mirror
turns on in time. Its mirror stays w=4 l=8. A w=2 l=4 mirror with an l=1 tail widened the RUN spread
over mismatch to 1.483 to 1.579 V at tt, and an l=1 tail alone moved the whole RUN window up by about
30 mV, close to the 1.58 V limit.

| enable_trip, 10 samples, schematic | release_v | release_fast_v |
|---|---|---|
| RUN tail l=4, ss_cold | 1.487 to 1.535 V | 0.982 to 1.602 V |
| RUN tail l=2, ss_cold | 1.496 to 1.547 V | 1.532 to 1.602 V |
| RUN tail l=2, tt | 1.483 to 1.538 V | 1.499 to 1.556 V |
| RUN tail l=2, ff_hot | 1.469 to 1.526 V | 1.472 to 1.529 V |

Every row comes from `signoff sim signoff/foyerpump.toml enable_trip --corner C` with its ten
fixed-seed samples, and the l=2 rows from the circuit as committed (with the EN hysteresis device at
w=32). `release_fast_v` has no row of its own. It runs late at ss_cold (up to 1.60 V) because the RUN
taps lag on the 2 V/ms ramp, but in the whole circuit the buffer passes 1.5 V far more slowly, while
the pump charges it (RUN at 1.5 V in the start-up runs of the start-up design note).
