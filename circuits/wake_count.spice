* Periodic wake divider and ready counter of the wake block
* The divider counts CLK while asleep and clears the sleep latch through PERIOD after 65,536 rising
* edges; the ready counter holds READY low for 32 rising edges after a wake. Both are static ripple
* counters on VBUF, sized for leakage at ff_hot (wake note).

* two-input NAND of the toggle stage
.subckt wake_nand2 A B Y VBUF VSS length=1
xmp_a Y A VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_b Y B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_a Y A STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_b STACK B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wake_nand2

* three-input NAND of the toggle stage
.subckt wake_nand3 A B C Y VBUF VSS length=1
xmp_a Y A VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_b Y B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c Y C VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_a Y A STACK_A VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_b STACK_A B STACK_B VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_c STACK_B C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wake_nand3

* toggle stage of the ripple counters
* An edge-triggered D flip-flop of six NAND gates (three set-reset latches) with D taken from its own
* Q_B, clocked by the complement of CIN, so the stage toggles on each falling edge of CIN. The
* input latches take D only at the clock's rising edge and shut it out until the next, so the stage
* has one clock phase and no window in which two latches are open together. RB low clears it
* (Q low) through the three gates that a clear must hold.
.subckt wake_toggle CIN RB Q VBUF VSS length=1
xmn_clock CLOCK CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock CLOCK CIN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_hold RESET_HOLD SET_N SET_HOLD VBUF VSS wake_nand2 length={length}
xset SET_HOLD CLOCK RB SET_N VBUF VSS wake_nand3 length={length}
xreset SET_N CLOCK RESET_HOLD RESET_N VBUF VSS wake_nand3 length={length}
xreset_hold RESET_N Q_B RB RESET_HOLD VBUF VSS wake_nand3 length={length}
xout SET_N Q_B Q VBUF VSS wake_nand2 length={length}
xout_b RESET_N Q RB Q_B VBUF VSS wake_nand3 length={length}
.ends wake_toggle


.subckt wake_count CLK SLP SLPB EN PERIOD READY VBUF VSS

* enable complement
xmn_enable_low EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_enable_low EN_B EN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* periodic wake divider, counts CLK rising edges while asleep and is cleared while awake
xmn_divide_gate_clock DIVIDE_GATE CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, toggles at 60 kHz asleep
xmn_divide_gate_sleep DIVIDE_CLOCK SLP DIVIDE_GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_divide_gate_clock DIVIDE_CLOCK CLK VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_divide_gate_sleep DIVIDE_CLOCK SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivide_1 DIVIDE_CLOCK SLP DIVIDE_1 VBUF VSS wake_toggle
xdivide_2 DIVIDE_1 SLP DIVIDE_2 VBUF VSS wake_toggle
xdivide_3 DIVIDE_2 SLP DIVIDE_3 VBUF VSS wake_toggle
xdivide_4 DIVIDE_3 SLP DIVIDE_4 VBUF VSS wake_toggle
xdivide_5 DIVIDE_4 SLP DIVIDE_5 VBUF VSS wake_toggle
xdivide_6 DIVIDE_5 SLP DIVIDE_6 VBUF VSS wake_toggle
xdivide_7 DIVIDE_6 SLP DIVIDE_7 VBUF VSS wake_toggle
xdivide_8 DIVIDE_7 SLP DIVIDE_8 VBUF VSS wake_toggle
xdivide_9 DIVIDE_8 SLP DIVIDE_9 VBUF VSS wake_toggle
xdivide_10 DIVIDE_9 SLP DIVIDE_10 VBUF VSS wake_toggle
xdivide_11 DIVIDE_10 SLP DIVIDE_11 VBUF VSS wake_toggle
xdivide_12 DIVIDE_11 SLP DIVIDE_12 VBUF VSS wake_toggle
xdivide_13 DIVIDE_12 SLP DIVIDE_13 VBUF VSS wake_toggle
xdivide_14 DIVIDE_13 SLP DIVIDE_14 VBUF VSS wake_toggle
xdivide_15 DIVIDE_14 SLP DIVIDE_15 VBUF VSS wake_toggle
xdivide_16 DIVIDE_15 SLP DIVIDE_16 VBUF VSS wake_toggle
* The seventeenth stage first rises after 2^16 = 65,536 edges, 64 frames of 1024 cycles.
xdivide_17 DIVIDE_16 SLP PERIOD VBUF VSS wake_toggle

* ready counter, counts CLK rising edges after a wake until READY
xmn_count_sleep COUNT SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_count_ready COUNT READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_count_sleep COUNT_NOR SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_count_ready COUNT READY COUNT_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_count_clear COUNT_B COUNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_count_clear COUNT_B COUNT VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_count_gate_clock COUNT_GATE CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_count_gate_enable COUNT_CLOCK COUNT COUNT_GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_count_gate_clock COUNT_CLOCK CLK VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_count_gate_enable COUNT_CLOCK COUNT VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcount_1 COUNT_CLOCK COUNT COUNT_1 VBUF VSS wake_toggle
xcount_2 COUNT_1 COUNT COUNT_2 VBUF VSS wake_toggle
xcount_3 COUNT_2 COUNT COUNT_3 VBUF VSS wake_toggle
xcount_4 COUNT_3 COUNT COUNT_4 VBUF VSS wake_toggle
xcount_5 COUNT_4 COUNT COUNT_5 VBUF VSS wake_toggle
* The sixth stage first rises after 32 edges, three times the regulator's restart.
xcount_6 COUNT_5 COUNT DONE VBUF VSS wake_toggle

* ready latch, set by EN low or DONE and cleared by SLP
xmn_ready_enable READY_B EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ready_done READY_B DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ready_hold READY_B READY READY_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ready_awake READY_N SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ready_enable READY_1 EN_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ready_done READY_2 DONE READY_1 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ready_hold READY_B READY READY_2 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ready_awake READY_B SLPB READY_2 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_ready_out READY READY_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_ready_out READY READY_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* storage capacitance, as on the sleep latch: with about 1 fF on each node, a whole-circuit deck at tt
* (trapezoidal, chgtol=1e-16) lost READY at a CLK rising edge while awake, with no input of the latch
* moving; 18 fF of MIM on each node, over the latch, holds it
xc_ready READY VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc_ready_b READY_B VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends wake_count
