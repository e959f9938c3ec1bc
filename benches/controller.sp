foyerpump controller current
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice

.param voc=2.0
.param period={1/60k}
.param t_ramp={1m}
* The run spans the first search and 64 cycles of the hold that follows, and the frame's sum
* takes the rest of the hold from them; make controller-frame runs the whole frame instead.
.param t_frame={1024*period}
.param t_from={t_ramp+0.1m}
.param t_run={t_from+256*period}

* storage cell ramped from empty; the pump's own supply is kept apart
vcell cell 0 pwl(0 0 {t_ramp} {vdd})
rcell cell vbuf 10
vpump pump_supply 0 pwl(0 0 {t_ramp} {vdd})

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

* bandgap reference and clock from the patch
vref ref_src 0 1.2
rref ref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
rclk clk_src clk 1k

* test pins held low
rtest test 0 1k
rtsense tsense 0 1k
rmsel0 msel0 0 1k
rmsel1 msel1 0 1k
rpad ipad 0 1meg

* pump on its own supply, everything else on the cell
xpump vin rep sgate clk en ov stop ser1 ser2 ser3 sns ph1 ph2 pump_supply 0 pump_core
xcontrol vin rep sgate ph1 ph2 en ov stop ser1 ser2 ser3 sns vbuf 0 vref clk test tsense msel1 msel0 ipad foyerpump_control

.save i(vcell) v.xcontrol.xlogic.vload_probe#branch v(xcontrol.run) v(sns)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {t_run}

.csparam vdd={vdd}
.csparam period={period}
.csparam t_from={t_from}
.csparam t_frame={t_frame}
.include controller_measure.inc
.end
