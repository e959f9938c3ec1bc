# CPU cost of the extracted pump_core

## Seen

Magic's extraction of pump_core holds 1,147 devices (every MIM unit and sense-array unit apart) and
1,061 capacitors. The pump_eff deck at tt took 320 s of analysis time on it against 8.9 s on the
schematic. Merging equal parallel devices with m brought it to 18.1 s, still twice the schematic.

## Cause

Most of the remaining cost is in the capacitors. 766 of them are couplings under 1 fF, 140 fF in all
out of 13.3 pF, and each adds to the matrix that every time point solves.

## Fix

`tools/merge_parallel.py --ground VSS --ground-below 1f` moves those couplings to VSS at both ends,
so every net keeps its capacitance. The same deck then took 11.6 s, and the efficiency moved from
92.19% to 92.21%. All times are ngspice's `rusage time` on a shared machine.
