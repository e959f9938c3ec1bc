wake counters' event-driven view on a fast clock with known edge counts
* Written for tests/test_wake_count_view.py, which fills in the paths.
.include @VIEW@
.lib @KIT@ tt

vbuf vbuf 0 1.8
* a 10 MHz clock, rising at 50 ns + k 100 ns
vclk clk 0 pulse(0 1.8 50n 2n 2n 48n 100n)
* EN rises at 0.5 us and falls at 8 ms; asleep from 1 us to 7 ms and again from 7.5 ms
vslp slp 0 pwl(0 0 1u 0 1.002u 1.8 7m 1.8 7.0002m 0 7.5m 0 7.5002m 1.8)
vslpb slpb 0 pwl(0 1.8 1u 1.8 1.002u 0 7m 0 7.0002m 1.8 7.5m 1.8 7.5002m 0)
ven en 0 pwl(0 0 0.5u 0 0.502u 1.8 8m 1.8 8.0002m 0)
x1 clk slp slpb en period ready vbuf 0 wake_count
.tran 1u 8.2m
.control
run
* rising edges counted from the first one after SLP rises (k = 10) and after it falls (k = 70002)
meas tran t_period when v(period)=0.9 rise=1
let period_edges = floor((t_period - 50n)/100n) - 9
echo "period_edges = $&period_edges"
meas tran t_ready when v(ready)=0.9 rise=1 from=7m
let ready_edges = floor((t_ready - 50n)/100n) - 70000
echo "ready_edges = $&ready_edges"
* the second sleep starts from a cleared divider and clears READY, and EN low sets READY
meas tran period_second max v(period) from=7.51m to=8.2m
echo "period_second_v = $&period_second"
meas tran ready_asleep max v(ready) from=7.51m to=7.99m
echo "ready_asleep_v = $&ready_asleep"
meas tran ready_enable min v(ready) from=8.01m to=8.2m
echo "ready_enable_v = $&ready_enable"
quit
.endc
.end
