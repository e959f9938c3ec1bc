* Trial drop and copy ratio with phase 2 held

.param vcap = {vdd/2}
.param step = 60u
.csparam step = {step}

* buffer, sensor and reference each on a branch of their own
vbuf vbuf 0 {vdd}
vsensor_supply sensor_supply 0 {vdd}
vbias_supply bias_supply 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* M = 1 held in phase 2, forced with the same staircase from VIN with and without SNS
isense 0 vin_sense pwl(0 0.5u {2.5*step} 0.5u {2.5*step+1u} 1u {3.5*step} 1u {3.5*step+1u} 2u
+ {4.5*step} 2u {4.5*step+1u} 4u {5.5*step} 4u {5.5*step+1u} 8u)
iplain 0 vin_plain pwl(0 0.5u {2.5*step} 0.5u {2.5*step+1u} 1u {3.5*step} 1u {3.5*step+1u} 2u
+ {4.5*step} 2u {4.5*step+1u} 4u {5.5*step} 4u {5.5*step+1u} 8u)

* sensing core with the sensor, copy into the tester
xsense vin_sense rep sgate low high low low low low low high ph1 ph2 vbuf 0 ts1 ts2 ts3 ts4 bs1 bs2 bs3 bs4 pump_core_probe
vfs1 ts1 bs1 {vcap}
vfs2 ts2 bs2 {vcap}
vfs3 ts3 bs3 {vcap}
vfs4 ts4 bs4 {vcap}
xbias 0 bias_supply vbn vbp bias_supply 0 bias
xsensor rep sgate ph1 ph2 high high high vint ipad sense_hold sense_hold vbn vbp sensor_supply 0 sensor
vpad pad_source 0 0.9
rpad pad_source ipad 1k

* plain core, output switch in use
xplain vin_plain vbuf vbuf low high low low low low low low plain_ph1 plain_ph2 vbuf 0 tp1 tp2 tp3 tp4 bp1 bp2 bp3 bp4 pump_core_probe
vfp1 tp1 bp1 {vcap}
vfp2 tp2 bp2 {vcap}
vfp3 tp3 bp3 {vcap}
vfp4 tp4 bp4 {vcap}

.save v(vin_sense) v(vin_plain) i(vpad) i(vsensor_supply) i(isense)
.tran 0.2u {6.5*step}

.control
run
compose forced values 0.5u 1u 2u 4u 8u
let number = 0
while number lt 5
  let current = forced[number]
  let finish = (number + 2.5)*step
  let start = finish - 10u
  meas tran sense_level avg v(vin_sense) from=$&start to=$&finish
  meas tran plain_level avg v(vin_plain) from=$&start to=$&finish
  meas tran pad avg i(vpad) from=$&start to=$&finish
  meas tran sensor avg i(vsensor_supply) from=$&start to=$&finish
  echo "$&current $&sense_level $&plain_level $&pad $&sensor" >> trial.dat
  let number = number + 1
end
.endc
