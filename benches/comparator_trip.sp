comparator trip against the reference

.param period={1/60k}

* storage cell
vcell cell 0 {vdd}
rcell cell buf 10

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* integrator ramps, slow (1 mV/us) then as in a short trial (1.2 V in 5 cycles)
vint intsource 0 pwl(0 1.0 400u 1.4 401u 0 500u 0 {500u+5*period} 1.2 {500u+10*period} 2.4)
rint intsource vint 1k
cint vint 0 4.5p

* block under test, loaded by the logic's input bridge
xbias 0 buf vbn vbp buf 0 bias
xdut vint vref cmp vbn vbp buf 0 comparator
ccmp cmp 0 10f

.save v(vint) v(cmp) v(buf)

.control
tran 100n 667u

* trip on the slow ramp, against VREF
meas tran trip_slow find v(vint) when v(cmp)=0.9 rise=1
let offset = 1000*(trip_slow - 1.2)
echo "offset_mv = $&offset"

* delay from VREF to the output on the fast ramp
meas tran t_cross when v(vint)=1.2 rise=2
meas tran t_out when v(cmp)=0.9 rise=2
let delay = 1e6*(t_out - t_cross)
echo "delay_us = $&delay"
.endc

.end
