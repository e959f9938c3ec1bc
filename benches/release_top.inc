* Whole circuit for the release decks: a charged cell put in place, the patch's pins, and RUNL, VLOG
* and VBUF written for benches/release_levels.py. The deck that includes this sets ramp and t_stop
* and drives the TEG pin vin, and may set ref_cell.

* storage cell, a source behind its resistance, and the buffer pin's own capacitor
vcell cell 0 pwl(0 0 {ramp} {vdd})
rcell cell vbuf 100
cbuf vbuf 0 10n

* bandgap reference and clock from the patch; the clock swings to the buffer
* With ref_cell = 1 the reference runs from the same cell, so it rises with it and can't pass
* VBUF less 0.3 V; with ref_cell = 0 it is at 1.2 V from the start.
bref ref_src 0 v = {ref_cell} > 0.5 ? min(1.2, max(0, v(vbuf) - 0.3)) : 1.2
rref ref_src vref 10k
bclk clk_src 0 v = v(vbuf)/(1 + exp(-(v(phase) - 0.5)/0.01))
vphase phase 0 pulse(0 1 {period/2} 10n 10n {period/2-10n} {period})
rclk clk_src clk 2k

* test pins held low
rtest test 0 1k
rtsense tsense 0 1k
rmsel0 msel0 0 1k
rmsel1 msel1 0 1k
rpad ipad 0 1g

xtop vin vbuf 0 vref clk test tsense msel1 msel0 ipad foyerpump

.save v(vbuf) v(xtop.xcontrol.runl) v(xtop.xcontrol.vlog)
.option klu
.tran 1u {t_stop}

.control
run
set wr_singlescale
wrdata release.dat v(xtop.xcontrol.runl) v(xtop.xcontrol.vlog) v(vbuf)
.endc
