# TEG pin below ground

## Seen

pump_core had no reservoir on VIN, so at each phase-2 start the TEG pin swung far outside its own
range. At Voc 1.2 V and M = 2 in the hold state (tt, pump_core alone) VIN went from -0.17 to 1.53 V,
and during trials at Voc 1.0 V the whole circuit pulled it to -0.53 V. Below ground the VIN junctions
to the substrate conduct, and above Voc charge flows back into the TEG.

## Cause

When phase 2 starts, the input switch joins B1 (left at VSS by phase 1) to VIN. The capacitors' tops
are not yet held, so the ladder moves as a whole, and the charge that lifts the bottom plates and the
switch junctions from 0 V to VIN comes from VIN's own few pF. VIN collapses toward the bottom of the
stack, and once the output switch conducts the stack lifts B1, and VIN with it, above Voc. No order of
the switches avoids this, because the bottom-plate charge has to come from somewhere within a few ns:
from VIN, or through the output switch from the cell, which costs the cell the same charge.

## Fix

pump_core now has an input reservoir of 21 pF (xcap_in, twelve MIM units of 29.6 um, about
10,500 um² or 3% of the core's area), which takes the bottom plates' charge with a small step.
The table below comes from a private plain-ngspice deck (pump_core alone, schematic with the
estimated 1.1 pF bottom plates, tt, VBUF 1.8 V, sensor off, averaged over cycles 31 to 42), run
once with and once without xcap_in.

| Voc | M | VIN without reservoir | VIN with reservoir | Output without | Output with |
|---|---|---|---|---|---|
| 1.0 V | 1 | -0.01 to 1.47 V | 0.77 to 0.93 V | 0.56 uW | 0.55 uW |
| 1.0 V | 2 | -0.18 to 1.33 V | 0.46 to 0.78 V | 1.77 uW | 1.84 uW |
| 1.0 V | 3 | -0.31 to 1.38 V | 0.31 to 0.79 V | 1.52 uW | 1.68 uW |
| 1.0 V | 4 | -0.35 to 1.45 V | 0.23 to 0.82 V | 1.20 uW | 1.39 uW |
| 1.2 V | 1 | -0.01 to 1.55 V | 0.78 to 0.94 V | 2.34 uW | 2.34 uW |
| 1.2 V | 2 | -0.17 to 1.53 V | 0.46 to 0.84 V | 2.83 uW | 2.94 uW |
| 1.2 V | 3 | -0.29 to 1.61 V | 0.31 to 0.90 V | 2.21 uW | 2.43 uW |
| 1.2 V | 4 | -0.33 to 1.69 V | 0.22 to 0.96 V | 1.69 uW | 1.95 uW |
| 2.0 V | 1 | -0.01 to 1.86 V | 0.82 to 0.99 V | 9.48 uW | 9.47 uW |
| 2.0 V | 2 | -0.19 to 2.00 V | 0.36 to 1.14 V | 7.05 uW | 7.33 uW |
| 2.0 V | 3 | -0.28 to 2.16 V | 0.20 to 1.40 V | 4.94 uW | 5.41 uW |
| 2.0 V | 4 | -0.30 to 2.16 V | 0.11 to 1.55 V | 3.68 uW | 4.20 uW |

With the reservoir VIN stays between 0.11 V and Voc in every case. The output rises by 4 to 16% at
M = 2 to 4 and falls by at most 1% at M = 1, so the reservoir pays for its area at every M that the
search picks below Voc 1.34 V. pump_eff and tracking print VIN's minimum and maximum (vin_min_v,
vin_max_v) on every run.
