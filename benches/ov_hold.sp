foyerpump search with the cell above OV
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice

.param voc=2.0
.param period={1/60k}
* RUN rises near 0.8 ms and a search takes at most 192 cycles after it
.param t_stop={1m+240*period}

* storage cell ramped from empty to above the OV trip, and held there
vcell cell 0 pwl(0 0 1m {vdd})
rcell cell vbuf 10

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

xtop vin vbuf 0 vref clk test tsense msel1 msel0 ipad foyerpump

.csparam vdd={vdd}
.csparam t_stop={t_stop}
.csparam period={period}
.save v(vbuf) v(xtop.xcontrol.run) v(xtop.xcontrol.ov) v(xtop.xcontrol.slp) v(xtop.xcontrol.xlogic.raw_sns)
+ v(xtop.xcontrol.xlogic.raw_stop)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {t_stop}

.include ov_hold_measure.inc
.end
