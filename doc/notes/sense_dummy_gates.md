# Sense-array dummies drew gate charge from T4

## Seen

With the dummy units' gates, drains and sources all on T4, `signoff run signoff/pump_core.toml` gave
91.45% pump efficiency at tt on the extraction. A private run of the same deck with the 172 dummy
units taken out of the merged netlist gave 92.27%.

## Cause

T4 swings between about VIN and VBUF every cycle. A dummy with its gate on T4 and its body on VBUF
moves between inversion and depletion on each swing, so its gate charge is drawn from the ladder
every cycle, as a bottom plate's is.

## Fix

The dummy gates are now on a VBUF track in each channel of the sense array. netgen drops only devices
whose terminals are all shorted, so the schematic lists the dummies as `xsense_dummy` (m = 172, drain
and source on T4, gate and body on VBUF). The next `signoff run signoff/pump_core.toml` gave 92.19%
at tt, and LVS matched.
