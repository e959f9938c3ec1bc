* Output current sensor
.subckt sensor REP SGATE PH1 PH2 SNS RST TST VINT IPAD SAMPLE G VBN VBP VBUF VSS

* mode and phase gates
xtst_n TSTB TST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtst_p TSTB TST VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p1 HOLDB PH2 VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_p2 HOLDB SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n1 HOLDB PH2 HOLD_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_n2 HOLD_MID SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xint_p1 INTB TSTB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xint_p2 INTB SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xint_n1 INTB TSTB INT_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xint_n2 INT_MID SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpad_p1 PADB TST VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpad_p2 PADB SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpad_n1 PADB TST PAD_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpad_n2 PAD_MID SNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA, six bias units
* 60 nA lets G follow the fast M = 4 pulses closely enough to keep the copy within 1 to 4%.
xtail_on TAIL_ON SNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail TAIL VBN TAIL_ON VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* weak inversion near 15 nA/um, small gate on REP
xin_ref MIRROR VBUF TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_rep OUT REP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* end dummies of the drawn A B B A pair, off, on the diode side
xin_dummy MIRROR VSS MIRROR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt loads leave the pair 0.3 V of drain voltage at ss_cold
xload MIRROR MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out OUT MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* end dummies of the loads, drawn A B B A in halves of w = 0.5
xload_dummy MIRROR VBUF MIRROR VBUF sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 mult=2 m=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold switch, closed in phase 2
xhold_switch SAMPLE HOLDB OUT VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The loop is broken between SAMPLE and G, which the level above joins, so that a testbench can
* put its stability probe between them.

* hold capacitor, 0.5 pF to VBUF for a 200 kHz crossover
xhold G VBUF sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* park the gate off while SNS is low
xpark G SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* regulated cascode
* Long lvt device: at L = 0.5 it leaks 14 nA/um at ff_hot with VSG = 0 and cannot hold REP
* at the tail of phase 2, and a standard device needs 0.77 V of VSG at ss_cold.
xcascode COPY G REP VBUF sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* steer the copy
xsteer_int VINT INTB COPY VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_pad IPAD PADB COPY VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense array gate
* While SNS is high SGATE sits one array unit's VSG at 0.25 nA below VBUF, so the array and the
* replica drop n Vt ln(I_unit / 0.25 nA), about 0.1 V at the lowest trial current, instead of a
* whole VSG. At ff_hot a unit leaks 0.5 nA at VSG = 0, so SGATE then stays near VBUF.
xgate_ref GATE_REF GATE_REF VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=2 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; array unit, 10 nA over 40 gives 0.25 nA each
xgate_shift GATE_LOW GATE_LOW GATE_REF VBUF sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches one follower unit at 10 nA
xgate_sink GATE_LOW VBN GATE_ON VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one bias unit, 10 nA
xgate_on GATE_ON SNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS follower: it sinks hard when phase 2 lifts SGATE through the array's gate capacitance.
xgate_follow VSS GATE_LOW SGATE VBUF sky130_fd_pr__pfet_01v8 w=1 l=1 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three units at 30 nA, so SGATE sits at GATE_REF
xgate_load SGATE VBP VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=4 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three bias units, 30 nA
* park SGATE and the follower at VBUF while SNS is low, so the array and replica stay off
xgate_park SGATE SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts the 404 unit gates to VBUF within a cycle, pA while off
xgate_park_low GATE_LOW SNS VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator, 3.0 pF
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 ; 23 counts at the lowest trial (0.965 uA), 4.5 at M = 1 and Voc 2.0 V
xreset VINT RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
