# Start-up at low Voc

The pump starts only at the EN trip, so the charge diode alone must first bring the empty cell to
about 0.9 V. The diode stalls at Voc minus 0.45 to 0.6 V (review finding DR8), which sets the
lowest Voc from which the harvester starts. `make startup-low-voc` runs the whole-circuit start-up
bench (empty 10 nF cell, every block on transistors, pump_core as its merged extraction) at tt for
22 ms at Voc 1.2, 1.4 and 1.6 V.

| Voc | EN rises at | RUN rises at | RUN at | First search ends | Second OV fall | Buffer at 22 ms | Peak |
|---|---|---|---|---|---|---|---|
| 1.2 V | 0.891 V | 1.507 V | 7.35 ms | 9.73 ms | 12.16 ms | 1.842 V | 1.845 V |
| 1.4 V | 0.893 V | 1.511 V | 4.51 ms | 6.61 ms | 8.33 ms | 1.829 V | 1.847 V |
| 1.6 V | 0.894 V | 1.510 V | 3.40 ms | 5.59 ms | 6.36 ms | 1.842 V | 1.849 V |

The harvester starts from an empty cell at every Voc tried, down to 1.2 V, and then regulates the
cell between the OV trips. Lower Voc was not run, so the minimum start-up Voc is 1.2 V or less at tt.
The other corners were not run.

The runs were `signoff sim signoff/foyerpump.toml startup --corner tt --at voc=1.2,1.4,1.6 --at
t_stop=22e-3`, with the start-up detector as it was before its output PMOS became standard-Vt
devices. On the detector alone that change moved the rising EN trip by under 1 mV at tt.

## With the charge switch and the wake block

The charge diode now has a standard-Vt switch in series, which SLP opens asleep, and the top carries
the wake block. `signoff sim signoff/foyerpump.toml startup --corner tt --at voc=1.2 --at
t_stop=12.5e-3` (schematic blocks, extracted pump_core, 799 s of CPU) tripped EN at 0.891 V and RUN at
1.508 V, raised RUN at 7.98 ms against 7.35 ms before, ended the first search at 10.41 ms and left the
cell at 1.835 V at 12.5 ms (peak 1.843 V). The harvester still starts from an empty cell at Voc 1.2 V
at tt, 0.63 ms later. That run read the second OV fall from a node that the wired top no longer has
and printed no figure for it; the deck now reads OV inside the top.
