# Below the sense window, Voc 0.5 V

Below Voc = VBUF/(M + 1) the pump would run backwards and drain the cell, so a search in which no
trial trips raises STOP, which stops the pump until the next search, and keeps M. `make
tracking-low-voc` runs the whole-circuit tracking bench at Voc 0.5 V and a 1.8 V buffer at tt, and
was run once (pump_core as its merged extraction, every other block the schematic).

| Figure | Value |
|---|---|
| Settled M, STOP | M = 2 kept, STOP raised |
| Logic outputs unknown at the first trial | 0 |
| Cell power in the hold state (the pump stopped) | -0.54 uW |
| Cell power with M forced to 1, 2, 3, 4 (TSENSE low) | -4.79, -1.80, -1.12, -0.99 uW |
| VIN from the first trial to the end of the hold | 0.12 to 0.61 V |

With the pump stopped the cell loses only the controller's own current (0.30 uA), where with any M
forced it loses 0.55 to 2.66 uA in all. The bench's power_pct (54.9%) is the ratio of two negative powers and
means nothing here, so the tracking rows are not judged at this Voc. VIN rises 0.11 V above Voc
during the trials, most likely because the ladder pushes charge back into the input while it runs
backwards (not isolated).

The run was `signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=0.5`,
with the start-up detector as it was before its output PMOS became standard-Vt devices.
