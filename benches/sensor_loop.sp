sensor loop phase margin

* storage cell and reference current
vcell cell 0 {vdd}
rcell cell vbuf 10
xbias 0 vbuf vbn vbp vbuf 0 bias

* phase 2 held, copy into the tester
vph1 ph1_src 0 0
rph1 ph1_src ph1 1k
vph2 ph2_src 0 {vdd}
rph2 ph2_src ph2 1k
vsns sns_src 0 {vdd}
rsns sns_src sns 1k
vrst rst_src 0 {vdd}
rrst rst_src rst 1k
vtst tst_src 0 {vdd}
rtst tst_src tst 1k
vpad pad_src 0 0.9
rpad pad_src ipad 1k

* ladder output in phase 2
* The pump's output current leaves T4 through the flying capacitors, shown here as the M = 4
* stack (175 pF / 4). Its level is set per case below.
iout 0 t4 1u
cladder t4 0 44p

* sense array and replica as in pump_core
* The array drains to VBUF through the closed sense_connect switch (pfet 10/0.25).
xarray0 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray1 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray2 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray3 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray4 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray5 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray6 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray7 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray8 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray9 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray10 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray11 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray12 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray13 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray14 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray15 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray16 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray17 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray18 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarray19 sense_drain sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconnect vbuf 0 sense_drain vbuf sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica0 rep sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica1 rep sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica2 rep sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica3 rep sgate t4 vbuf sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xsensor rep sgate ph1 ph2 sns rst tst vint ipad sample g vbn vbp vbuf 0 sensor

* stability probe in the loop's break, zero in operation
* Tian's double injection: the control block sets their AC magnitudes to measure the loop gain at g.
vprobe g sample dc 0 ac 0
iprobe 0 g dc 0 ac 0

.control
* Phase-2 output currents, twice the trial averages of the tester bench at tt (0.965 uA at
* Voc 1.0 V and M = 2, the lowest trial, and 4.86 uA at Voc 2.0 V and M = 1), with half the
* lowest for the tail of a phase.
set wr_singlescale
foreach current 1.93u 0.965u 9.72u
  alter iout dc=$current
  op
  let drop = v(t4) - v(vbuf)
  let gate = v(vbuf) - v(sgate)
  let offset = v(rep) - v(vbuf)
  let copy = -i(vpad)
  echo "case $current: T4 - VBUF $&drop V, VBUF - SGATE $&gate V, REP - VBUF $&offset V, copy $&copy A"
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10 1g
  wrdata v_loop_$current v(sample) v(g)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 1g
  wrdata i_loop_$current i(vprobe)
end
.endc
.end
