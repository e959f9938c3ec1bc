level shifter from the lowest logic supply

.param period={1/60k}

* storage cell and the logic supply at the bottom of its window
vcell cell 0 {vdd}
rcell cell buf 10
vlog logsource 0 1.33
rlog logsource vlog 10

* logic bit toggling at the clock rate, RUN high after 50 us
vin insource 0 pulse(0 1.33 100u 2n 2n {period/2} {period})
rin insource in 1k
vrun runsource 0 pwl(0 0 50u 0 50.01u {vdd})
rrun runsource run 1k

* block under test, forced high while RUN is low, loaded by a pump_core gate
xdut in run buf out vlog buf 0 lvlshift
cout out 0 20f

.save v(in) v(out) v(run) v(buf)

.control
tran 50n 134u

* forced level before RUN, then both levels and delays
meas tran forced find v(out) at=40u
meas tran high find v(out) at=104u
meas tran low find v(out) at=112.5u
meas tran t_in_rise when v(in)=0.665 rise=1
meas tran t_out_rise when v(out)=v(buf)/2 rise=1 td=60u
meas tran t_in_fall when v(in)=0.665 fall=1
meas tran t_out_fall when v(out)=v(buf)/2 fall=1 td=60u
let forced_v = forced
let high_v = high
let low_v = low
let delay_ns = 1e9*max(t_out_rise - t_in_rise, t_out_fall - t_in_fall)
echo "forced_v = $&forced_v"
echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "delay_ns = $&delay_ns"
.endc

.end
