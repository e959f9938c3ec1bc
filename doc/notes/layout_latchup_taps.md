# Latch-up tap distance in pump_core

## Seen

The first Magic DRC of pump_core (`signoff run signoff/pump_core.toml --only drc,lvs`) reported 276
places of LU.3 (p diffusion more than 15 um from an n tap) and 81 of LU.2 (n diffusion more than
15 um from a p tap). The KLayout deck reported none of them.

## Cause

The strip had one tap for each group of same-type devices, and groups run up to 40 um. The sense
array had n taps only down its two sides, 21 um from its centre.

## Fix

The strip places a tap at each end of every group and at most 8 um after the previous one. The
sense array has an n-tap stripe in every channel between rows, tied through li to the side columns.
The next run of the same command reported no error.
