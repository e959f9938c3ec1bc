# Tracking at the bottom of the sense window

At Voc 1.0 V the best trial is the weakest that the window must still count, so the search is run
there at the corners that CI leaves out. Run it with `make tracking-bottom-voc`, which runs the
tracking bench at ss_cold and ff_hot with the buffer at 1.8 V and writes its log to
build/sweeps/tracking_bottom_voc.log. Each corner costs about 20 minutes of CPU. CI runs the same case
at tt as the row tracking_bottom_voc.

## Results

Recorded from one run of `make tracking-bottom-voc` (schematic), with the tt figure from
`signoff sim signoff/foyerpump.toml tracking --corner tt --at vdd=1.8 --at voc=1.0,1.5 -j 2`.

| Corner | Settled M | STOP | Hold power | Fixed M = 1 / 2 / 3 / 4 | power_pct | VIN min / max |
|---|---|---|---|---|---|---|
| tt | 2 | 0 | 1.339 uW | 0.033 / 1.337 / 1.182 / 0.890 uW | 100.19 | 0.18 / 1.00 V |
| ss_cold | 2 | 0 | 1.382 uW | 0.066 / 1.382 / 1.238 / 0.951 uW | 100.00 | 0.19 / 0.99 V |
| ff_hot | 2 | 0 | 1.084 uW | -0.186 / 1.081 / 0.897 / 0.593 uW | 100.29 | 0.16 / 1.03 V |

Every corner settles on M = 2 without STOP. The row holds at each, and no failure was met in this run.
The count itself is not printed by the bench, so the margin to the cap comes from the arithmetic in the
sensor note, not from these runs.
