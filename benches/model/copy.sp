* Pad current at each forced M, Voc 1.0 and 2.0 V side by side

.param period = {1/60k}
.param segment = {27*period}
.csparam period = {period}

* one TEG, pump, reference and sensor in test mode for each Voc
.subckt copy_set teg_voltage clk ser1 ser2 ser3 high low vbuf_source
rteg teg_voltage vin 100k
rcell vbuf_source vbuf 10
ren high en 1k
rov low ov 1k
rstop low stop 1k
rsns high sns 1k
rtst high tst 1k
rrst high rst 1k
xpump vin rep sgate clk en ov stop ser1 ser2 ser3 sns ph1 ph2 vbuf 0 pump_core
xbias 0 vbuf vbn vbp vbuf 0 bias
xsensor rep sgate ph1 ph2 sns rst tst vint ipad sense_hold sense_hold vbn vbp vbuf 0 sensor
vtester tester 0 0.9
rtester tester ipad 1k
.ends

* shared sources
vclk clock_source 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclk clock_source clk 1k
vhigh high 0 {vdd}
vlow low 0 0
vcell cell 0 {vdd}
vteg_low teg_low 0 1.0
vteg_high teg_high 0 2.0

* stage count 1, 2, 3, 4 in steps of 27 cycles, between clock edges
vser1 ser1 0 pwl(0 0 {2*segment+period/4} 0 {2*segment+period/4+10n} {vdd})
vser2 ser2 0 pwl(0 0 {segment+period/4} 0 {segment+period/4+10n} {vdd} {2*segment+period/4} {vdd}
+ {2*segment+period/4+10n} 0 {3*segment+period/4} 0 {3*segment+period/4+10n} {vdd})
vser3 ser3 0 pwl(0 0 {2*segment+period/4} 0 {2*segment+period/4+10n} {vdd})

xlow teg_low clk ser1 ser2 ser3 high low cell copy_set
xhigh teg_high clk ser1 ser2 ser3 high low cell copy_set

.save i(v.xlow.vtester) i(v.xhigh.vtester)
.tran 1u {4*segment}

.control
run

* average each M over the last 12 cycles of its segment
let stage = 1
while stage le 4
  let start = ((stage - 1)*27 + 15)*period
  let finish = start + 12*period
  meas tran pad_low avg i(v.xlow.vtester) from=$&start to=$&finish
  meas tran pad_high avg i(v.xhigh.vtester) from=$&start to=$&finish
  echo "ipad_voc1.0_m$&stage $&pad_low" >> copy.dat
  echo "ipad_voc2.0_m$&stage $&pad_high" >> copy.dat
  let stage = stage + 1
end
.endc
