* Nanoamp bias reference

.subckt bias SLP SLPB VBN VBP VBUF VSS

* beta multiplier core
* Unit diode and 8x ratio device in weak inversion, so R sets I = n Vt ln(8) / R (about 10 nA with 10 MOhm).
xmn_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ratio GATEP VBN SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt mirror keeps the core alive from 1.0 V
xmp_diode GATEP GATEP VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_mirror VBN GATEP VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, 10 MOhm
xr_1 SOURCE R1 VSS sky130_fd_pr__res_high_po_0p35 l=2000
xr_2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=2000
xr_3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=2000
xr_4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=2000
xr_5 R4 VSS VSS sky130_fd_pr__res_high_po_0p35 l=2000

* VBP branch, unit devices
xmn_out VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out VBP VBP VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* Leakage of an off PMOS lifts KICK while the core is dead. Once VBN rises the unit sink pulls
* KICK to ground, so the start-up path draws only picoamps in operation.
xmp_leak KICK VBUF VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn_sense KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_kick GATEP KICK KICK_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sleep
* SLP pulls VBN to ground and GATEP to VBUF, so the core and every mirror off it stop. A standard
* PMOS pulls KICK to VBUF while asleep, and the kick device is cut at its source instead of fighting
* GATEP's pull-up; on a wake it pulls GATEP down at once and the core restarts within a few cycles.
* The leak device alone takes about 1 ms to lift KICK at ss_cold, longer than the 32-cycle ready
* delay after a short sleep.
xmp_kick_charge KICK SLPB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard Vt, pA while awake
xmn_sleep_core VBN SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard Vt, pA while awake
xmp_sleep_mirror GATEP SLPB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; standard Vt, pA while awake
xmn_kick_enable KICK_FOOT SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; in series with the kick, which only needs nA

.ends bias
