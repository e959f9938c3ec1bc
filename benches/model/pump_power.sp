* Pump output power at each forced M

.param period = {1/60k}
.csparam period = {period}

* TEG and storage cell for one forced M
.subckt forced_pump ser1 ser2 ser3 clk high low teg_voltage cell_voltage
rteg teg_voltage vin 100k
rcell vbuf cell_voltage 10
ren high en 1k
rov low ov 1k
rstop low stop 1k
rsns low sns 1k
cph1 ph1 0 10f
cph2 ph2 0 10f
xpump vin vbuf vbuf clk en ov stop ser1 ser2 ser3 sns ph1 ph2 vbuf 0 pump_core
.ends

* shared sources
vteg teg 0 {voc_pump}
vclk clock_source 0 pulse(0 {vdd} 0 10n 10n {period/2-10n} {period})
rclk clock_source clk 1k
vhigh high 0 {vdd}
vlow low 0 0

* one cell source for each M, so that each output is measured alone
vcell1 cell1 0 {vdd}
vcell2 cell2 0 {vdd}
vcell3 cell3 0 {vdd}
vcell4 cell4 0 {vdd}

* SER3..1 of 000, 010, 101 and 111
xm1 low low low clk high low teg cell1 forced_pump
xm2 low high low clk high low teg cell2 forced_pump
xm3 high low high clk high low teg cell3 forced_pump
xm4 high high high clk high low teg cell4 forced_pump

.save i(vcell1) i(vcell2) i(vcell3) i(vcell4)
.tran 1u {42*period} {30*period}

.control
run
let first = 30*period
let last = 42*period
meas tran cell1_avg avg i(vcell1) from=$&first to=$&last
meas tran cell2_avg avg i(vcell2) from=$&first to=$&last
meas tran cell3_avg avg i(vcell3) from=$&first to=$&last
meas tran cell4_avg avg i(vcell4) from=$&first to=$&last
echo "iout_m1 $&cell1_avg" > pump_power.dat
echo "iout_m2 $&cell2_avg" >> pump_power.dat
echo "iout_m3 $&cell3_avg" >> pump_power.dat
echo "iout_m4 $&cell4_avg" >> pump_power.dat
.endc
