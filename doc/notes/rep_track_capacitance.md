# REP tracks and the tester copy

## Seen

With REP's met2 track drawn only in the two channels of the sense array that take replica drains, REP
fell from 455 to 62 fF in the C-only extraction, and `signoff sim signoff/foyerpump.toml tester
--corner tt --samples 0` (extracted pump_core, schematic sensor and bias) read copy_error_pct 2.10% at
Voc 1.2 V and 0.59% at Voc 2.0 V. The layout before the redraw read 0.48% and 0.42% on the same
bench. The error was negative at every M at Voc 1.2 V (-2.10, -1.16, -1.52 and -0.93% at M = 1 to 4).

## Cause

The same layout with REP's track back in every channel, everything else unchanged, read 0.49% at
Voc 1.2 V, so the shift comes from REP's own capacitance alone. Merging the extraction without
keeping REP's, SGATE's and sense_drain's small couplings changed the figure by 0.002 points, so the
couplings are not the cause. How the regulated cascode in the sensor depends on the capacitance at
REP was not analysed here. The figures stay far inside the specification's 15%.

## Fix

REP keeps its track in every channel of the sense array, about 0.4 pF, until the sensor's behaviour
with a smaller REP is understood. The final run of the same command is given in the note on the
pump_core layout.
