foyerpump tracking
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice

.param voc=2.0
.param period={1/60k}
* test-mode windows after the search and its hold
* The test pins change a quarter cycle after a clock edge, because an input edge on a clock
* edge stops the co-simulation with a time reversal. The search ends by cycle 156 at Voc 2.0 V,
* 206 at Voc 1.2 V and 239 at Voc 1.0 V at tt (CPU note), so the hold window (the 24 cycles before
* t_test) starts later where Voc is lower, and the deck prints how many cycles after the search's end
* it starts (search_margin_cycles), which a row holds to at least 12.
.param t_test={(voc >= 1.9 ? 232.25 : voc >= 1.1 ? 264.25 : 288.25)*period}
.param t_step={24*period}
* The logic moves M on the third rising edge after a test pin changes (two synchroniser flops
* and the output register), 2.25 periods later, so each averaged window ends 2 periods late.
.param t_latency={2*period}

* storage cell ramped from empty, so EN and RUN reset the logic
* By default a stiff cell ramped over 1 ms. The fast-ramp row puts a charged cell in place in 20 us
* behind 100 Ohm with 10 nF on the pin, the reference behind 10 kOhm and the clock behind 2 kOhm.
.param ramp=1m
.param cell_r=10
.param cell_c=0
.param ref_r=1k
.param clk_r=1k
vcell cell 0 pwl(0 0 {ramp} {vdd})
rcell cell vbuf {cell_r}
ccell vbuf 0 {cell_c}

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

* bandgap reference and clock from the patch
vref ref_src 0 1.2
rref ref_src vref {ref_r}
vclk clk_src 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclk clk_src clk {clk_r}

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
.save i(vcell) v(vbuf) v(vin) v(xtop.xcontrol.run) v(xtop.xcontrol.xlogic.raw_ser1) v(xtop.xcontrol.xlogic.raw_ser2) v(xtop.xcontrol.xlogic.raw_ser3)
+ v(xtop.xcontrol.xlogic.raw_sns) v(xtop.xcontrol.xlogic.raw_rst) v(xtop.xcontrol.xlogic.raw_tst) v(xtop.xcontrol.xlogic.raw_stop)
+ v(xtop.xcontrol.cmp)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {t_test+4*t_step+t_latency}

.include tracking_measure.inc
.end
