foyerpump release of the logic's reset after a short sleep
.include ../circuits/foyerpump.spice
.include sleep_entry_logic.spice
.include ../circuits/wake_count_digital.spice
* The logic is the sleep entry deck's stand-in, which raises SLEEP for two cycles at t_sleep.
* The TEG sits below V_wake until the step, so the harvester sleeps for 12 cycles and is woken
* by VIN; the deck reads VLOG at every rise of RUNL (benches/release_levels.py).

.param voc=2.0
.param voc_asleep=0.5
.param period={1/60k}
.param ramp=20u
.param t_sleep=1.6m
.param t_voc_step={t_sleep+12*period}
.param t_stop={t_voc_step+1.5m}

* storage cell, a source behind its resistance, and the buffer pin's own capacitor
vcell cell 0 pwl(0 0 {ramp} {vdd})
rcell cell vbuf 100
cbuf vbuf 0 10n

* TEG below the window, then stepped up
vteg teg 0 pwl(0 {voc_asleep} {t_voc_step} {voc_asleep} {t_voc_step+1u} {voc})
rteg teg vin 100k

* bandgap reference and clock from the patch; the clock swings to the buffer
vref ref_src 0 1.2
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
.end
