* Logic supply regulator

.subckt ldo VREF VBN VBP SLP VLOG VSENSE VBUF VSS

* tail, three unit sinks (30 nA)
xmn_tail_1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_tail_2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_tail_3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, weak inversion at 15 nA a side
xmn_in_ref GATE VREF TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_in_feedback OTHER FB_GATE TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bleed reference
* One unit sink into an lvt diode, so the bleed source carries 13 of the 15 nA in the GATE
* branch by ratio alone. The GATE diode then takes about 2 nA, which sets the gain near 7.
xmn_replica REPLICA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_replica REPLICA REPLICA VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
* The OTHER side keeps a plain diode, because a bleed there can starve its diode under
* mismatch and leave a large offset.
xmp_bleed GATE REPLICA VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=10.4 l=8 ad=3.016 as=3.016 pd=21.38 ps=21.38
xmp_diode GATE GATE VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_other OTHER OTHER VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
* Weak inversion up to 400 nA, so its VSG tracks the GATE diode, and small enough that
* the gate pole stays well above the crossover.
xmp_pass VLOG GATE PASS_SOURCE VBUF sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sleep header
* The lvt pass device leaks about 110 nA at VSG = 0 at ff_hot, so a standard-Vt header in series
* cuts the path while SLP is high. The reference stops in sleep too, so the pair and the bleed are off.
xmp_header PASS_SOURCE SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few mV at the 1 uA edge peak, pA off

* output capacitor, 4 x 27.8 pF MIM
xc_out_1 VLOG VSS sky130_fd_pr__cap_mim_m3_1 w=118 l=118
xc_out_2 VLOG VSS sky130_fd_pr__cap_mim_m3_1 w=118 l=118
xc_out_3 VLOG VSS sky130_fd_pr__cap_mim_m3_1 w=118 l=118
xc_out_4 VLOG VSS sky130_fd_pr__cap_mim_m3_1 w=118 l=118

* divider, 33 nA
* The upper leg is 6% above 1/6 of the lower one, which centres VLOG between the idle
* level and the droop under the logic load.
* VSENSE taps the upper leg at 0.889 of VLOG for the wake block's supply detector, so it passes VREF
* at VLOG = 1.35 V, inside the 1.33 to 1.47 V window and 60 mV below the regulated level.
xr_top VLOG VSENSE VSS sky130_fd_pr__res_high_po_0p35 l=4700
xr_sense VSENSE FB VSS sky130_fd_pr__res_high_po_0p35 l=1650
xr_bottom_1 FB DIVIDER_1 VSS sky130_fd_pr__res_high_po_0p35 l=6000
xr_bottom_2 DIVIDER_1 DIVIDER_2 VSS sky130_fd_pr__res_high_po_0p35 l=6000
xr_bottom_3 DIVIDER_2 DIVIDER_3 VSS sky130_fd_pr__res_high_po_0p35 l=6000
xr_bottom_4 DIVIDER_3 DIVIDER_4 VSS sky130_fd_pr__res_high_po_0p35 l=6000
xr_bottom_5 DIVIDER_4 DIVIDER_5 VSS sky130_fd_pr__res_high_po_0p35 l=6000
xr_bottom_6 DIVIDER_5 VSS VSS sky130_fd_pr__res_high_po_0p35 l=6000
* loop probe at the feedback input
* Both sources are zero in operation. The regulation bench drives them in turn to read the loop gain.
vprobe FB_GATE FB dc 0 ac 0
iprobe VSS FB_GATE dc 0 ac 0

* feed-forward, 1 pF across the upper leg
xc_feedforward VLOG FB sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends ldo
