# Co-simulation time reversal at the test pins

## Seen

In the clean-clone CI run both ss_cold tracking runs (Voc 1.2 and 2.0 V) were voided by d_cosim's
"Error: time reversal" from the Icarus shim, at 5.4 and 6.0 ms. Both runs had printed their figures
(100.16 and 100.03%) before the error, and the tt and ff_hot runs were clean.

## Cause

The bench moved MSEL0 and MSEL1 at t_test + k t_step, with t_test = 4.8 ms and t_step = 0.6 ms. Both are
whole numbers of 60 kHz periods, so every test-pin edge fell exactly on a falling clock edge. When two
inputs of the co-simulated logic change at the same instant, the shim can be handed an event for a time
that it has already passed, and at ss_cold the simulator's step control happened to land on that case.

## Fix

The test pins now change a quarter cycle after a clock edge (t_test = 288.25 periods), and each
forced-M window is 24 cycles long, of which the last 12 are averaged. The settling before the averaged
cycles stays 12 cycles, as before, and `tests/test_measurements.py` checks the windows on known
currents.

## Run

`signoff sim signoff/foyerpump.toml tracking --corner ss_cold --at vdd=1.8 --at voc=2.0` ran to the end
without the error: M = 1 settled, power_pct 100.03%, 23 minutes of wall time on a shared machine. The
ss_cold run at Voc 1.2 V was left to the CI run.
