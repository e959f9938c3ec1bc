* Plate strays and capacitor values

* Halted core: EN low opens every switch. Each plate and VIN is held at the middle of its swing,
* and all of them move together at 100 kHz, so each source carries its own node's stray alone.
vbuf vbuf 0 {vdd}
vlow low 0 0
xprobe vin vbuf vbuf low low low low low low low low ph1 ph2 vbuf 0 t1 t2 t3 t4 b1 b2 b3 b4 pump_core_probe
vvin vin 0 dc {vdd/4} ac 1
vt1 t1 0 dc {vdd/2} ac 1
vt2 t2 0 dc {vdd/2} ac 1
vt3 t3 0 dc {vdd/2} ac 1
vt4 t4 0 dc {vdd/2} ac 1
vb1 b1 0 dc {vdd/4} ac 1
vb2 b2 0 dc {vdd/4} ac 1
vb3 b3 0 dc {vdd/4} ac 1
vb4 b4 0 dc {vdd/4} ac 1

* flying capacitors and the integrator as drawn
@flying@
xint int 0 sky130_fd_pr__cap_mim_m3_1 w=@int_w@ l=@int_l@ m=@int_m@
vint int 0 dc 0 ac 1

.control
ac lin 1 100k 100k
let omega = 2*pi*100k
foreach node vin t1 t2 t3 t4 b1 b2 b3 b4 fly1 fly2 fly3 fly4 int
  let c = -imag(i(v$node))/omega
  echo "c_$node $&c" >> strays.dat
end
.endc
