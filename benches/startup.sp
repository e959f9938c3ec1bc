foyerpump start-up
.include ../circuits/foyerpump.spice
.include ../circuits/mppt.spice
.include ../circuits/wake_count_digital.spice

.param voc=2.0
.param period={1/60k}
* RUN rises by about 2.4 ms and a search takes at most 192 cycles (3.2 ms), so 6.5 ms covers the
* first search and the first OV cycles at every corner
.param t_stop={6.5m}

* empty 10 nF storage cell
cstore vbuf 0 10n ic=0

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

* bandgap that comes up only once the buffer passes 1.4 V
bref ref_src 0 v = 1.2/(1 + exp(-(v(vbuf) - 1.4)/0.01))
rref ref_src vref 1k

* clock from the patch, following the buffer
bclk clk_src 0 v = v(vbuf)/(1 + exp(-(v(phase) - 0.5)/0.01))
vphase phase 0 pulse(0 1 {period/2} 10n 10n {period/2-10n} {period})
rclk clk_src clk 1k

* test pins held low
rtest test 0 1k
rtsense tsense 0 1k
rmsel0 msel0 0 1k
rmsel1 msel1 0 1k
rpad ipad 0 1meg

* half the buffer, for the trip of a signal that follows it
bhalf half 0 v = v(vbuf)/2

xtop vin vbuf 0 vref clk test tsense msel1 msel0 ipad foyerpump

.save v(vbuf) v(half) v(xtop.en) v(xtop.xcontrol.run) v(xtop.xcontrol.ov) v(xtop.xcontrol.xlogic.raw_sns)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {t_stop} uic

.csparam t_stop={t_stop}
.control
run

* skip the first 0.5 V, where the detector's outputs follow the buffer before it is alive
meas tran t_alive when v(vbuf)=0.5 rise=1
meas tran enable_v find v(vbuf) when v(xtop.en)=v(half) rise=1 td=$&t_alive
meas tran release_v find v(vbuf) when v(xtop.xcontrol.run)=v(half) rise=1 td=$&t_alive

* find the end of the first search and the second OV fall after RUN
* Both feed end_margin_ms, so a run too short to reach them fails instead of printing stale figures.
meas tran t_run when v(xtop.xcontrol.run)=v(half) rise=1 td=$&t_alive
meas tran t_search when v(xtop.xcontrol.xlogic.raw_sns)=0.7 fall=1 td=$&t_run
meas tran t_ov_fall when v(xtop.xcontrol.ov)=v(half) fall=2 td=$&t_run
let run_ms = 1e3*t_run
let search_end_ms = 1e3*t_search
let ov_second_fall_ms = 1e3*t_ov_fall
let t_last = (t_search + t_ov_fall + abs(t_search - t_ov_fall))/2
let end_margin_ms = 1e3*(t_stop - t_last)
echo "run_ms = $&run_ms"
echo "search_end_ms = $&search_end_ms"
echo "ov_second_fall_ms = $&ov_second_fall_ms"
echo "end_margin_ms = $&end_margin_ms"

* buffer at the end and its peak over the whole run
let t_end = t_stop - 1u
meas tran final_v find v(vbuf) at=$&t_end
meas tran peak_v max v(vbuf)

* keep the buffer, EN and RUN on the 1 us step for the datasheet plot
linearize v(vbuf) v(xtop.en) v(xtop.xcontrol.run)
set wr_singlescale
wrdata startup_wave.dat v(vbuf) v(xtop.en) v(xtop.xcontrol.run)
.endc
.end
