# Start-up at low Voc

The minimum Voc at which the harvester starts from an empty cell is not known yet. `make startup-low-voc`
runs the start-up bench at tt for 22 ms at Voc 1.2, 1.4 and 1.6 V, so that you can see whether EN
and RUN rise and where the buffer ends. The pump starts only at the EN trip, so until then the diode
alone must bring the cell to about 0.9 V. The diode stalls at Voc minus 0.45 to 0.6 V (review finding
DR8), so below a Voc of about 1.4 to 1.5 V EN may never rise.

| Voc | Status | Run |
|---|---|---|
| 1.2 V | not finished: stopped after 36 min of CPU | `signoff sim signoff/foyerpump.toml startup --corner tt --at voc=1.2 --at t_stop=22e-3` |
| 1.4 V | not finished: stopped after 26 min of CPU | `signoff sim signoff/foyerpump.toml startup --corner tt --at voc=1.4 --at t_stop=22e-3` |
| 1.6 V | not run | |

Both runs used the schematic with the circuit as committed, and ran two at a time on a shared
machine. The 22 ms run at Voc 2.0 V (`make startup-frame`) took 36 minutes of wall time there, so
these runs at low Voc are slower than that one. No figure from them exists yet, and the pending list keeps the item open.
