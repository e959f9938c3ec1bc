* Switch paths of the ladder with each phase held

* The flying capacitors are sources at VBUF/(M+1), so each phase's path can be held static and
* forced with a small current from VIN.
vbuf vbuf 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vclk clk 0 {vdd}
vser1 ser1 0 0
vser2 ser2 0 0
vser3 ser3 0 0
xprobe vin vbuf vbuf clk high low low ser1 ser2 ser3 low ph1 ph2 vbuf 0 t1 t2 t3 t4 b1 b2 b3 b4 pump_core_probe
vfly1 t1 b1 0.9
vfly2 t2 b2 0.9
vfly3 t3 b3 0.9
vfly4 t4 b4 0.9
iforce 0 vin 2u

.control
@cases@
.endc
