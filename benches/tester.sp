tester mode copy accuracy
.param period={1/60k}
.param segment={27*period}
.csparam period={1/60k}

* storage cell, pump supply measured at the cell
vcell cell 0 {vdd}
rcell cell vbuf 10

* TEG
vteg teg 0 {voc}
rteg teg vin 100k

* clock, 60 kHz with 10 ns edges
vclock clock_src 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclock clock_src clock 1k

* controls: running, sensor on in test mode
ven en_src 0 {vdd}
ren en_src en 1k
vov ov_src 0 0
rov ov_src ov 1k
vstop stop_src 0 0
rstop stop_src stop 1k
vsns sns_src 0 {vdd}
rsns sns_src sns 1k
vtst tst_src 0 {vdd}
rtst tst_src tst 1k
vrst rst_src 0 {vdd}
rrst rst_src rst 1k

* stage count 1, 2, 3, 4 in steps of 27 cycles, between clock edges
vser1 ser1_src 0 pwl(0 0 {2*segment+period/4} 0 {2*segment+period/4+10n} {vdd})
rser1 ser1_src ser1 1k
vser2 ser2_src 0 pwl(0 0 {segment+period/4} 0 {segment+period/4+10n} {vdd} {2*segment+period/4} {vdd}
+ {2*segment+period/4+10n} 0 {3*segment+period/4} 0 {3*segment+period/4+10n} {vdd})
rser2 ser2_src ser2 1k
vser3 ser3_src 0 pwl(0 0 {2*segment+period/4} 0 {2*segment+period/4+10n} {vdd})
rser3 ser3_src ser3 1k

* tester source on the pad
vtester tester 0 0.9
rtester tester ipad 1k

* blocks under test, sensor and bias on a measured branch of the buffer
xpump vin rep sgate clock en ov stop ser1 ser2 ser3 sns ph1 ph2 vbuf 0 pump_core
vaux vbuf aux 0
xbias 0 aux vbn vbp aux 0 bias
xsensor rep sgate ph1 ph2 sns rst tst vint ipad sense_hold sense_hold vbn vbp aux 0 sensor

* driver current of the pump
* A second pump_core with VIN at VBUF/(M+1) lifts T4 to VBUF in phase 2 and passes no
* output, so its supply current is the drivers' draw at the same M. With VIN at 0 the
* sense array would leak from VBUF into a grounded T4, which the loaded pump never does.
vidle_cell idle_cell 0 {vdd}
ridle_cell idle_cell idle_buf 10
vidle_vin idle_vin 0 pwl(0 {vdd/2} {segment+period/4} {vdd/2} {segment+period/4+10n} {vdd/3}
+ {2*segment+period/4} {vdd/3} {2*segment+period/4+10n} {vdd/4} {3*segment+period/4} {vdd/4}
+ {3*segment+period/4+10n} {vdd/5})
xidle idle_vin idle_buf idle_buf clock en ov stop ser1 ser2 ser3 sns idle_ph1 idle_ph2 idle_buf 0 pump_core

.save i(vcell) i(vaux) i(vidle_cell) i(vtester)
* KLU takes about a fifth less CPU here and gives the same figures
.option klu
.tran 1u {4*segment}

.control
run

* average each M over whole cycles; benches/copy_error.py forms the error
let stage = 1
while stage le 4
  let start = ((stage - 1)*27 + 15)*period
  let finish = start + 12*period
  meas tran cell_avg avg i(vcell) from=$&start to=$&finish
  meas tran branch_avg avg i(vaux) from=$&start to=$&finish
  meas tran idle_avg avg i(vidle_cell) from=$&start to=$&finish
  meas tran pad_avg avg i(vtester) from=$&start to=$&finish
  let drivers = -idle_avg
  echo "$&stage $&cell_avg $&branch_avg $&drivers $&pad_avg" >> averages.dat
  let stage = stage + 1
end
.endc
.end
