* Subthreshold comparator
.subckt comparator INP INN OUT VBN VBP VBUF VSS

* input pair, two bias units
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion at 2.5 nA/um, 8 um2 for about 2 mV sigma
xinp load INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn first INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* end dummies of the drawn cross-quad, off, one on each drain at each end of both rows
xpair_dummy_load load VSS load VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_dummy_first first VSS first VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt loads keep the pair out of triode at ss_cold 1.6 V
xload load load VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror first load VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* end dummies of the drawn load pair, off
xload_dummy_load load VBUF load VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_dummy_first first VBUF first VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
* small gate for speed, long enough to stay off at ff_hot
xgain second first VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink second VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter, long channel against crossover current
xout_n OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xout_p OUT second VBUF VBUF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
