# Tracking at a 1.6 V buffer

CI runs tracking_low_buffer (buffer 1.6 V, Voc 1.2 and 2.0 V) at tt only. `make tracking-low-buffer`
runs the same bench at ss_cold and ff_hot, and was run once. Every block but pump_core is the
schematic there, and pump_core is its merged extraction.

| Corner | Voc | Settled M | Hold power | Best fixed M | power_pct | VIN |
|---|---|---|---|---|---|---|
| ss_cold | 1.2 V | 2 | 2.248 uW | M = 2, 2.246 uW | 100.12% | 0.15 to 1.15 V |
| ss_cold | 2.0 V | 1 | 8.533 uW | M = 1, 8.530 uW | 100.03% | 0.12 to 1.50 V |
| ff_hot | 1.2 V | 2 | 1.995 uW | M = 2, 1.990 uW | 100.25% | 0.10 to 1.14 V |
| ff_hot | 2.0 V | 1 | 8.338 uW | M = 1, 8.330 uW | 100.09% | 0.05 to 1.60 V |

At ff_hot and Voc 1.2 V, M = 1 and M = 2 deliver the same power within 0.1%, so either choice would
meet the row. No logic output was unknown at the first trial in any run.

The runs were `signoff sim signoff/foyerpump.toml tracking --corner C --at vdd=1.6 --at voc=1.2,2.0`
with the start-up detector as it was before its output PMOS became standard-Vt devices. The tracking
bench ramps the cell from a source, so that change moves only the instant at which EN rises during
the ramp.
