foyerpump sleep entry
.include ../circuits/foyerpump.spice
.include sleep_entry_logic.spice
.include ../circuits/wake_count.spice

.param voc=0.5
.param period={1/60k}
* RUN rises by 0.95 ms at every corner, so the request at 1.2 ms finds the shifters released
.param t_sleep=1.2m
.param t_stop={t_sleep+84*period}

* storage cell ramped from empty
vcell cell 0 pwl(0 0 1m {vdd})
rcell cell vbuf 10

* TEG below the window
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
.csparam period={period}
.csparam t_asleep_until={t_stop}
.csparam sleep_window_cycles=64
.save i(vcell) v(vbuf) v(vin) v(xtop.xcontrol.slp) v(xtop.xcontrol.runl) v(xtop.xcontrol.vlog)
* KLU takes about a fifth less CPU here and gives the same figures. The transistor wake counters'
* nodes carry about 1 fF, whose charge passes the default truncation check unseen, so that with
* trapezoidal steps across the clock edges their supply current swung with the solver's options (13.1
* nA at tt by default, 109 nA with xmu=0.45, on the first toggle stage); chgtol=1e-16 holds the steps
* to them, for half again the CPU. The counters' own Gear bench (benches/wake_toggle.sp) gives the
* current to compare with (wake note).
.option klu chgtol=1e-16
.tran 1u {t_stop}

.control
run
.endc
.include sleep_current.inc

* report the pins asleep
.control
meas tran vin_asleep find v(vin) at=$&t_to
meas tran vlog_asleep find v(xtop.xcontrol.vlog) at=$&t_to
.endc
.end
