pump_eff: pump core efficiency at M = 1

.param period = {1/60k}

* TEG behind its source resistance
vteg teg 0 {voc}
rteg teg vin 100k

* storage cell
vcell cell 0 {vdd}
rcell vbuf cell 10

* clock and static controls
vclk clock_source 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclk clock_source clk 1k
vhigh high 0 {vdd}
vlow low 0 0
ren high en 1k
rov low ov 1k
rstop low stop 1k
rsns low sns 1k
rser1 low ser1 1k
rser2 low ser2 1k
rser3 low ser3 1k

* sensor gate load on the phase outputs
cph1 ph1 0 10f
cph2 ph2 0 10f

xpump vin vbuf vbuf clk en ov stop ser1 ser2 ser3 sns ph1 ph2 vbuf 0 pump_core

.save v(vin) i(vcell)
.csparam voc = {voc}
.csparam vdd = {vdd}

.control
* Settle for 30 cycles, then average over the next 12.
tran 1u 700u 500u
let span = time[length(time)-1] - time[0]
let pin = integ(v(vin)*(voc - v(vin))/100k)
let charge = integ(i(vcell))
let pin_avg = (pin[length(pin)-1] - pin[0])/span
let iout_avg = (charge[length(charge)-1] - charge[0])/span
let efficiency_pct = 100*vdd*iout_avg/pin_avg
let iout_ua = 1e6*iout_avg
echo "efficiency_pct = $&efficiency_pct"
echo "iout_ua = $&iout_ua"

* TEG pin excursion over the averaged cycles
meas tran vin_min_v min v(vin)
meas tran vin_max_v max v(vin)
.endc

.end
