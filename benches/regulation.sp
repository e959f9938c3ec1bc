logic supply regulation and loop stability

* storage cell
vcell cell 0 {vdd}
rcell cell buf 10

* bandgap reference
vref refsource 0 1.2
rref refsource vref 1k

* clock, 60 kHz with 10 ns edges
vclock clocksource 0 pulse(0 {vdd} 2u 10n 10n 8.31u 16.67u)
rclock clocksource clock 1k

* blocks under test
xbias 0 buf vbn vbp buf 0 bias
xldo vref vbn vbp 0 vlog vsense buf 0 ldo

* logic load
* The 1.4 pF capacitor stands for the logic's switched capacitance, so the inverter draws
* about 2 pC from VLOG within a few ns of each falling clock edge (118 nA at 60 kHz).
xmp_logic switched clock vlog vlog sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_logic switched clock 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
clogic switched 0 1.4p

* DC load, 0 to twice the logic current
iload vlog 0 0

.save v(vlog) v(xldo.fb) v(xldo.fb_gate) i(v.xldo.vprobe)

.control
* settle under the pulsed load, with no DC load and then with 240 nA
tran 20n 1.2m 0 50n
wrdata vlog_idle.dat v(vlog)
alter iload dc=240n
tran 20n 1.2m 0 50n
wrdata vlog_loaded.dat v(vlog)

* loop gain at the feedback input, one AC run for each injection
set wr_singlescale
foreach load 0 120n 240n
  alter iload dc=$load
  op
  alter @v.xldo.vprobe[acmag]=1
  alter @i.xldo.iprobe[acmag]=0
  ac dec 40 1 10meg
  wrdata v_loop_$load v(xldo.fb) v(xldo.fb_gate)
  alter @v.xldo.vprobe[acmag]=0
  alter @i.xldo.iprobe[acmag]=1
  ac dec 40 1 10meg
  wrdata i_loop_$load i(v.xldo.vprobe)
end
.endc

.end
