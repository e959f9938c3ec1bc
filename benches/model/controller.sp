* Controller quiescent currents and the comparator's delay

* one measured supply for each block
vbias_supply bias_supply 0 {vdd}
vldo_supply ldo_supply 0 {vdd}
vcomparator_supply comparator_supply 0 {vdd}
vramp_supply ramp_supply 0 {vdd}
vstartup_supply startup_supply 0 {vdd}
vshift_supply shift_supply 0 {vdd}
vsensor_supply sensor_supply 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* bandgap reference and VIN as in operation
vref ref_source 0 1.2
rref ref_source vref 1k
vvin vin_source 0 {vdd/2}
rvin vin_source vin 100k

* references and the logic supply, unloaded: the logic's own current comes from the post-route report
xbias 0 bias_supply vbn vbp bias_supply 0 bias
xldo vref vbn vbp 0 vlog vsense ldo_supply 0 ldo

* comparator with the integrator reset, and a second one on a slow trial's ramp
xcomparator low vref cmp vbn vbp comparator_supply 0 comparator
ccmp cmp 0 10f
vramp ramp 0 pwl(0 0 {t_ramp} 0 {t_ramp+1u} 1.1 {t_ramp+51u} 1.3)
xramp ramp vref ramp_out vbn vbp ramp_supply 0 comparator
cramp ramp_out 0 10f

* start-up detector and the seven level shifters in the hold state at M = 1
xstartup vin vref low en run ov biasn startup_supply 0 startup
xshift_ser1 low high low ser1 vlog shift_supply 0 lvlshift
xshift_ser2 low high high ser2 vlog shift_supply 0 lvlshift
xshift_ser3 low high low ser3 vlog shift_supply 0 lvlshift
xshift_sns low high low sns vlog shift_supply 0 lvlshift
xshift_rst vlog high high rst vlog shift_supply 0 lvlshift
xshift_tst low high low tst vlog shift_supply 0 lvlshift
xshift_stop low high low stop vlog shift_supply 0 lvlshift

* sensor with SNS low
vrep rep 0 {vdd}
xsensor rep sgate low high low high low vint ipad sense_hold sense_hold vbn vbp sensor_supply 0 sensor
vpad pad_source 0 0.9
rpad pad_source ipad 1k

.param t_ramp = 450u
.csparam t_ramp = {t_ramp}
.csparam vdd = {vdd}
.save i(vbias_supply) i(vldo_supply) i(vcomparator_supply) i(vstartup_supply) i(vshift_supply)
+ i(vsensor_supply) v(ramp) v(ramp_out) v(vlog)
.tran 0.1u {t_ramp+60u} 0 0.2u

.control
run
let start = t_ramp - 200u
meas tran bias_current avg i(vbias_supply) from=$&start to=$&t_ramp
let drawn = -bias_current
echo "i_bias $&drawn" >> controller.dat
meas tran ldo_current avg i(vldo_supply) from=$&start to=$&t_ramp
let drawn = -ldo_current
echo "i_ldo $&drawn" >> controller.dat
meas tran comparator_current avg i(vcomparator_supply) from=$&start to=$&t_ramp
let drawn = -comparator_current
echo "i_comparator $&drawn" >> controller.dat
meas tran startup_current avg i(vstartup_supply) from=$&start to=$&t_ramp
let drawn = -startup_current
echo "i_startup $&drawn" >> controller.dat
meas tran shift_current avg i(vshift_supply) from=$&start to=$&t_ramp
let drawn = -shift_current
echo "i_shift $&drawn" >> controller.dat
meas tran sensor_current avg i(vsensor_supply) from=$&start to=$&t_ramp
let drawn = -sensor_current
echo "i_sensor $&drawn" >> controller.dat
meas tran vlog_level avg v(vlog) from=$&start to=$&t_ramp
echo "vlog $&vlog_level" >> controller.dat

* delay from VREF to the output
let half = vdd/2
meas tran t_cross when v(ramp)=1.2 rise=1
meas tran t_out when v(ramp_out)=$&half rise=1
let delay = t_out - t_cross
echo "t_comparator $&delay" >> controller.dat
.endc
