foyerpump release of the logic's reset
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice
* The logic runs in Icarus whatever VLOG is, so its pins show a clean reset even when VLOG is
* down; this deck reads VLOG itself at every rise of RUNL (benches/release_levels.py).

.param voc=2.0
.param period={1/60k}
* the cell charged from 0 V in this time; a charged cell put in place comes up in tens of us
.param ramp=1m
* 1 ms after the cell is in place: past the latest second release that the circuit before the
* supply detector showed (0.56 ms on the 20 us ramp at ff_hot, 1.44 ms on the 1 ms ramp at ss_cold)
.param t_stop={ramp+1m}
* the reference at 1.2 V from the start (0) or from the cell (1), benches/release_top.inc
.param ref_cell=0

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

.include release_top.inc
.end
