# Logic risers across the rails of pump_core

## Seen

The first version of the redrawn pump_core (switch groups under their capacitors, wide rails) gave
88.61% in `signoff sim signoff/pump_core.toml pump_eff --corner tt` on the C-only extraction, against
92.21% for the layout before it. The output fell from 5.07 to 4.87 uA. The nets of the logic and the
gate drives held 5.5 pF in all, against 2.0 pF before, and even a net inside one gate
(series1_gate_mid) went from 7 to 34 fF.

## Cause

The channel had the switch lanes and the rails (about 60 um of wide met2 and met3) between the strip
and the signal tracks, so every riser of a logic terminal crossed all of them on met1, about 13 fF a
riser. The logic was also split by device type, with its NMOS row under C2 and its PMOS row under C3,
so each gate's output ran about 165 um.

## Fix

The logic is split by function instead (enable and run under C2, clock and phases under C3, drivers
and phase-end detectors under C4), each block with its NMOS and PMOS rows side by side, and the signal
tracks are the lowest lanes, next to the strip. The switch and rail risers, which are few, cross the
signal tracks instead, and the heavy switches were given more fingers so that each side has two or
more risers. The logic block split alone gave 88.99%. With the signal tracks moved as well, the logic
and gate nets hold 2.25 pF and the same command gave 91.85%.
