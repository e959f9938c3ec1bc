foyerpump release of the logic's reset, reference on the cell, counters on transistors
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count.spice
* A charged cell put in place in 20 us with the patch's bandgap on that same cell, so VREF rises
* with VBUF and can't pass VBUF less 0.3 V. The wake counters run on transistors: on the circuit
* before the supply detector's mend this case released the logic at VLOG 0 V at ss_cold with the
* netlist and in the window with the counters' event-driven view. The deck reads VLOG at every rise
* of RUNL (benches/release_levels.py).

.param voc=2.0
.param period={1/60k}
.param ramp=20u
* The latest release, at ss_cold, comes about 0.2 ms after the ramp; a release that never comes
* leaves no figure and fails.
.param t_stop=0.4m
.param ref_cell=1

* Gear, not the trapezoidal rule: with the counters on transistors and trapezoidal steps of 0.06 to
* 0.16 us, the supply latch landed in its set state within one step with GOOD low, ARM steady and no
* node outside the latch and what RUNL drives moving, and rang at the step size after it; the same
* runs with Gear kept it cleared (release note).
.option method=gear

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

.include release_top.inc
.end
