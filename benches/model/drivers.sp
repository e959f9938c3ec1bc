* Drivers' charge of an idle pump at each M

.param period = {1/60k}
.csparam period = {period}

* One core for each M, with VIN held at VBUF/(M+1) so that the ladder passes no output. SNS is
* high and SGATE at VBUF, so T4 has no path into the buffer and each cell source carries only
* the drivers, the phase logic and leakage.
.subckt idle_pump ser1 ser2 ser3 clk high vin_level cell_voltage
rcell vbuf cell_voltage 10
xpump vin_level vbuf vbuf clk high 0 0 ser1 ser2 ser3 high ph1 ph2 vbuf 0 pump_core
cph1 ph1 0 10f
cph2 ph2 0 10f
.ends

vclk clock_source 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclk clock_source clk 1k
vhigh high 0 {vdd}
vlow low 0 0
vin1 vin1 0 {vdd/2}
vin2 vin2 0 {vdd/3}
vin3 vin3 0 {vdd/4}
vin4 vin4 0 {vdd/5}
vcell1 cell1 0 {vdd}
vcell2 cell2 0 {vdd}
vcell3 cell3 0 {vdd}
vcell4 cell4 0 {vdd}

* SER3..1 of 000, 010, 101 and 111
xm1 low low low clk high vin1 cell1 idle_pump
xm2 low high low clk high vin2 cell2 idle_pump
xm3 high low high clk high vin3 cell3 idle_pump
xm4 high high high clk high vin4 cell4 idle_pump

.save i(vcell1) i(vcell2) i(vcell3) i(vcell4)
.tran 1u {14*period} {6*period}

.control
run
let first = 6*period
let last = 14*period
meas tran cell1 avg i(vcell1) from=$&first to=$&last
meas tran cell2 avg i(vcell2) from=$&first to=$&last
meas tran cell3 avg i(vcell3) from=$&first to=$&last
meas tran cell4 avg i(vcell4) from=$&first to=$&last
let charge1 = -cell1*period
let charge2 = -cell2*period
let charge3 = -cell3*period
let charge4 = -cell4*period
echo "q_drive_m1 $&charge1" > drivers.dat
echo "q_drive_m2 $&charge2" >> drivers.dat
echo "q_drive_m3 $&charge3" >> drivers.dat
echo "q_drive_m4 $&charge4" >> drivers.dat
.endc
