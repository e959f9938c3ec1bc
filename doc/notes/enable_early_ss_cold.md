# Enable trips early at ss_cold during start-up

## Seen

In the whole-circuit start-up bench (empty 10 nF cell, Voc 2.0 V, schematic, `signoff run` in CI)
EN rose at a buffer of 0.689 V at ss_cold, against the specification's 0.75 to 1.05 V. The same
detector tripped at 0.931 V at ss_cold on the 0.2 V/ms ramp of the enable_trip bench.

The fault belongs to the detector alone. A plain ngspice deck with only the startup subcircuit, charging
an empty 10 nF cell through its own diode from Voc 2.0 V behind 100 kOhm, gives the CI figures again.
Linear ramps at fixed rates show how the trip moves with the ramp rate.

| Detector alone, schematic, before the fix | 0.02 V/ms | 0.2 V/ms | 1 V/ms | 2 V/ms | Own diode, Voc 2.0 V |
|---|---|---|---|---|---|
| ss_cold | 0.905 V | 0.930 V | 0.701 V | 0.810 V | 0.689 V |
| tt | 0.870 V | 0.887 V | 0.935 V | 0.977 V | 0.919 V |
| ff_hot | 0.837 V | 0.845 V | 0.873 V | 0.903 V | 0.868 V |

## Cause

The enable comparator's mirror load starts off, and the tail current cannot turn it on in time.

The mirror (`xmp_en_diode`, `xmp_en_mirror`) was two lvt PMOS of w=4 l=8, so MIRROR_EN carried 64 um²
of gate, much of it to the n-well on VBUF. From an empty cell every node starts at 0 V, and that
capacitance drags MIRROR_EN up with the buffer, so the mirror's VSG starts near zero. Only the lvt
side of the input pair can pull the node down to its diode voltage, with the EN tail of about 1/19 of
the string current (a fraction of a nA at ss_cold below 0.7 V). Until it does, the mirror sources
almost nothing into SENSE_EN, the standard input device pulls SENSE_EN down, and the second stage
(`xmp_en_gain`) turns on long before the pair balances.

| ss_cold, buffer at 0.6 V | MIRROR_EN | VSG of the mirror | SENSE_EN | VSG of the second stage |
|---|---|---|---|---|
| 0.02 V/ms ramp | 0.258 V | 0.343 V | 0.598 V | 0.003 V |
| 1 V/ms ramp | 0.467 V | 0.134 V | 0.339 V | 0.262 V |

At 1 V/ms the second stage reaches 0.39 V of VSG at a buffer of 0.68 V and EN rises at 0.70 V. The
start-up bench's diode charges the cell at about 1 V/ms there, the rate at which the detector alone
tripped earliest at ss_cold (0.70 V at 1 V/ms against 0.81 V at 2 V/ms).
At tt and ff_hot the tail carries more current and the mirror turns on in time.

Once the mirror is fixed, two smaller effects make the trip late on a fast ramp instead: the
first stage slews SENSE_EN with a sub-nA tail, and the upper EN tap lags the lower one because the
two taps load the 50 MOhm string unequally (at 2 V/ms and ss_cold the tap difference trails its static
value by 9 mV at a 0.9 V buffer, about 33 mV of buffer).

## Fix

Three changes in `circuits/startup.spice`, each tried on the detector alone first:

- The mirror is now w=2 l=4 (8 um² a gate, a quarter of the area), so the tail turns it on in time.
- The EN tail is l=1 instead of l=4, about four times the current, so the first stage slews faster.
  With the RUN tail doubled as well, the detector draws 42.5 nA at tt and 1.8 V instead of 38.1 nA.
- A 2 pF MIM capacitor from VBUF to the upper EN tap (TAP_EN_A) makes up for the tap's lag. It stays
  below full compensation, so a step on the buffer never lifts the tap past its DC value.

| Detector alone, ss_cold | 0.02 V/ms | 0.2 V/ms | 1 V/ms | 2 V/ms | Own diode |
|---|---|---|---|---|---|
| before the fix | 0.905 V | 0.930 V | 0.701 V | 0.810 V | 0.689 V |
| speed-up capacitor alone | 0.904 V | 0.923 V | 0.681 V | 0.776 V | 0.672 V |
| mirror w=1 l=2 alone | 0.908 V | 0.926 V | 0.987 V | 1.049 V | 0.957 V |
| mirror w=2 l=4, EN tail l=1 | 0.922 V | 0.933 V | 0.970 V | 1.008 V | 0.952 V |
| all three (the fix, as committed) | 0.921 V | 0.927 V | 0.936 V | 0.945 V | 0.932 V |
| the fix at tt | 0.889 V | 0.893 V | 0.896 V | 0.897 V | 0.895 V |
| the fix at ff_hot | 0.850 V | 0.850 V | 0.849 V | 0.844 V | 0.848 V |

The capacitor alone does not help, which confirms the mirror as the cause of the early trip. These
figures come from plain ngspice decks of the detector alone (schematic, nominal devices), outside the
project. The committed circuit also has the RUN tail doubled (see the note "RUN pulses at the EN trip
on a fast ramp") and the EN hysteresis device at w=32, which keeps EN falling below 0.7 V.

## Runs that show the fix

The enable_trip bench now also ramps a second detector from 0 to 2.0 V in 1 ms, the fastest that
Voc 2.0 V can charge an empty 10 nF cell through 100 kOhm, and prints `enable_fast_v`. The project's
own row enable_fast_ramp holds it to 0.75 to 1.05 V at every corner.

| Row (figure) | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup_enable (`startup.enable_v`) | 0.896 V | 0.933 V | 0.850 V |
| enable_fast_ramp (`enable_trip.enable_fast_v`) | 0.898 V | 0.948 V | 0.844 V |
| enable_trip.enable_v on the slow ramp | 0.893 V | 0.926 V | 0.850 V |
| enable_mismatch, 10 samples | 0.864 to 0.912 V | 0.898 to 0.945 V | 0.818 to 0.869 V |

The start-up figures come from `signoff sim signoff/foyerpump.toml startup --corner C` and the others
from `signoff sim signoff/foyerpump.toml enable_trip --corner C`, all on the schematic with the circuit
as committed. The limit is 0.75 to 1.05 V in every row.
