foyerpump sleep below the window and wake
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice
* The wake counters run as their event-driven view here, so the sleep current that this deck prints
* leaves out their own current and judges nothing; sleep_entry, with the transistor counters, gives
* the sleep current rows.

.param voc=1.3
.param voc_asleep=0.5
.param period={1/60k}
* The search at Voc 0.5 V ends with no trip about 250 cycles in, and the sleep current is averaged
* over 64 cycles from 8 cycles after entry, so the TEG steps up at cycle 340.
.param t_voc_step={340*period}
* test-mode windows after the woken search and its hold, as in the tracking deck
.param t_test={580.25*period}
.param t_step={24*period}
.param t_latency={2*period}

* storage cell ramped from empty, so EN and RUN reset the logic
vcell cell 0 pwl(0 0 1m {vdd})
rcell cell vbuf 10

* TEG behind its source resistance, below the window and then stepped up
vteg teg 0 pwl(0 {voc_asleep} {t_voc_step} {voc_asleep} {t_voc_step+1u} {voc})
rteg teg vin 100k

* bandgap reference and clock from the patch
vref ref_src 0 1.2
rref ref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclk clk_src clk 1k

* test pins: search first, then M forced to 1 to 4 with the sensor off
vtest test_src 0 pwl(0 0 {t_test} 0 {t_test+10n} {vdd})
rtest test_src test 1k
vtsense tsense_src 0 0
rtsense tsense_src tsense 1k
vmsel0 msel0_src 0 pwl(0 0 {t_test+t_step} 0 {t_test+t_step+10n} {vdd} {t_test+2*t_step} {vdd} {t_test+2*t_step+10n} 0 {t_test+3*t_step} 0 {t_test+3*t_step+10n} {vdd})
rmsel0 msel0_src msel0 1k
vmsel1 msel1_src 0 pwl(0 0 {t_test+2*t_step} 0 {t_test+2*t_step+10n} {vdd})
rmsel1 msel1_src msel1 1k
rpad ipad 0 1meg

xtop vin vbuf 0 vref clk test tsense msel1 msel0 ipad foyerpump

.csparam vdd={vdd}
.csparam t_test={t_test}
.csparam t_step={t_step}
.csparam t_latency={t_latency}
.csparam period={period}
.csparam t_voc_step={t_voc_step}
.csparam t_asleep_until={t_voc_step}
.csparam sleep_window_cycles=64
.save i(vcell) v(vbuf) v(vin) v(xtop.xcontrol.run) v(xtop.xcontrol.runl) v(xtop.xcontrol.slp) v(xtop.xcontrol.vlog)
+ v(xtop.xcontrol.xlogic.raw_ser1) v(xtop.xcontrol.xlogic.raw_ser2) v(xtop.xcontrol.xlogic.raw_ser3)
+ v(xtop.xcontrol.xlogic.raw_sns) v(xtop.xcontrol.xlogic.raw_rst) v(xtop.xcontrol.xlogic.raw_tst) v(xtop.xcontrol.xlogic.raw_stop)
+ v(xtop.xcontrol.cmp)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {t_test+4*t_step+t_latency}

.include tracking_measure.inc
.include sleep_current.inc
.include sleep_wake.inc
.end
