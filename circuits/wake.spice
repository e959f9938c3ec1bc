* Sleep latch and wake

* toggle stage of the ripple counters
* The stage toggles on each falling edge of CIN and is cleared while R is high. Both latches are
* briefly open together on each edge, for the delay of one lightly loaded clock inverter, so the
* gate that drives each latch's output (the NOR and the Q inverter) is long and slower than that.
.subckt wake_toggle CIN R RB Q VBUF VSS length=1 slow=2

* local clock phases
xmn_clock_low CLOCK_N CIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; length 0.15 in the first five stages, which toggle at 30 kHz and below, and 1 elsewhere for leakage at ff_hot
xmp_clock_low CLOCK_N CIN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clock_high CLOCK_P CLOCK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clock_high CLOCK_P CLOCK_N VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, open while CIN is high
xmn_master_pass MASTER CLOCK_P Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master_pass MASTER CLOCK_N Q VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_master_nor_a MASTER_B MASTER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, slower than the clock skew
xmn_master_nor_b MASTER_B R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master_nor_a MASTER_NOR MASTER VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master_nor_b MASTER_B R MASTER_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_master_keep MASTER_FB MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master_keep MASTER_FB MASTER_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_master_hold MASTER CLOCK_N MASTER_FB VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_master_hold MASTER CLOCK_P MASTER_FB VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CIN is low
xmn_slave_pass SLAVE CLOCK_N MASTER_B VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave_pass SLAVE CLOCK_P MASTER_B VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_slave_nand_a Q_B SLAVE SLAVE_NAND VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_slave_nand_b SLAVE_NAND RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave_nand_a Q_B SLAVE VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave_nand_b Q_B RB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_slave_keep Q Q_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, slower than the clock skew
xmp_slave_keep Q Q_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={slow} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_slave_hold SLAVE CLOCK_P Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_slave_hold SLAVE CLOCK_N Q VBUF sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wake_toggle


.subckt wake VIN VREF BIASN SLEEP EN RUN TEST CLK OV SLP SLPB HALT RUNL CLKL VBUF VSS

* wake comparator
* A standard NMOS on VREF against an lvt NMOS on VIN balances where VIN is about VREF less their
* threshold difference. The tails take the start-up string's current and are cut while awake.
xmn_wake_tail WAKE_TAIL BIASN WAKE_TAIL_OFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string, about 1.5 nA
xmn_wake_tail_switch WAKE_TAIL_OFF SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard, pA while awake
xmn_wake_ref WAKE_MIRROR VREF WAKE_TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the pin side, n Vt ln 2 lifts the trip to 1.1 V
xmn_wake_pin WAKE_SENSE VIN WAKE_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2 for matching, gm/ID near 26

* lvt mirror load, large for matching
xmp_wake_diode WAKE_MIRROR WAKE_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_wake_mirror WAKE_SENSE WAKE_MIRROR VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Park the sense node high while awake, so the second stage stays off with its load cut.
xmp_wake_park WAKE_SENSE SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current-limited second stage
xmp_wake_gain WAKE_OUT WAKE_SENSE VBUF VBUF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_load WAKE_OUT BIASN WAKE_LOAD_OFF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1/19 of the string
xmn_wake_load_switch WAKE_LOAD_OFF SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_out_park WAKE_OUT SLPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xmn_wake_low WAKE_LOW WAKE_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; standard and long, the input idles at 0 V
xmp_wake_low WAKE_LOW WAKE_OUT VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_wake_high WAKE WAKE_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_wake_high WAKE WAKE_LOW VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
xmn_enable_low EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_enable_low EN_B EN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clears, any one high pulls CLEAR_B low
xmn_clear_enable CLEAR_B EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_test CLEAR_B TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_wake CLEAR_B WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_clear_period CLEAR_B PERIOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_enable CLEAR_1 EN_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_test CLEAR_2 TEST CLEAR_1 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_wake CLEAR_3 WAKE CLEAR_2 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_clear_period CLEAR_B PERIOD CLEAR_3 VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep latch, set by SLEEP, held by LATCH, cleared by CLEAR_B low
* Keep the clear device at the foot of the stack. On top, it shares LATCH_B's charge with a
* discharged LATCH_N as EN rises, which set the latch at power-up at ff_hot.
xmn_latch_set LATCH_B SLEEP LATCH_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, static leakage
xmn_latch_hold LATCH_B LATCH LATCH_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_latch_clear LATCH_N CLEAR_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_set LATCH_P SLEEP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_hold LATCH_B LATCH LATCH_P VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_latch_clear LATCH_B CLEAR_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch keeper
* The loop closes through its own inverter, not through SLP, so that the CLK pin's coupling into
* SLP through the clock pass gate and the divider's gate stays outside the loop.
xmn_latch_keep LATCH LATCH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, static leakage
xmp_latch_keep LATCH LATCH_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch outputs
* SLP is taken from the keeper's output, not from LATCH_B. A set or clear removes itself through
* SLP (RUNL forces SLEEP low, SLP cuts the comparator and clears the divider), so SLP must move only
* once the keeper has flipped; taken from LATCH_B it won that race and left the latch half set.
xmn_sleep_drive SLP_DRIVE LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_sleep_drive SLP_DRIVE LATCH VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sleep_out SLP SLP_DRIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the headers' gates outside
xmp_sleep_out SLP SLP_DRIVE VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_awake_out SLPB SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_awake_out SLPB SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump halt, OV or SLP
xmn_halt_ov HALT_B OV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_halt_sleep HALT_B SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_ov HALT_NOR OV VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_sleep HALT_B SLP HALT_NOR VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_halt_out HALT HALT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_halt_out HALT HALT_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* periodic wake divider, counts CLK rising edges while asleep and is cleared while awake
xmn_divide_gate_clock DIVIDE_GATE CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, toggles at 60 kHz asleep
xmn_divide_gate_sleep DIVIDE_CLOCK SLP DIVIDE_GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_divide_gate_clock DIVIDE_CLOCK CLK VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_divide_gate_sleep DIVIDE_CLOCK SLP VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdivide_1 DIVIDE_CLOCK SLPB SLP DIVIDE_1 VBUF VSS wake_toggle length=0.15 slow=1
xdivide_2 DIVIDE_1 SLPB SLP DIVIDE_2 VBUF VSS wake_toggle length=0.15 slow=1
xdivide_3 DIVIDE_2 SLPB SLP DIVIDE_3 VBUF VSS wake_toggle length=0.15 slow=1
xdivide_4 DIVIDE_3 SLPB SLP DIVIDE_4 VBUF VSS wake_toggle length=0.15 slow=1
xdivide_5 DIVIDE_4 SLPB SLP DIVIDE_5 VBUF VSS wake_toggle length=0.15 slow=1
xdivide_6 DIVIDE_5 SLPB SLP DIVIDE_6 VBUF VSS wake_toggle
xdivide_7 DIVIDE_6 SLPB SLP DIVIDE_7 VBUF VSS wake_toggle
xdivide_8 DIVIDE_7 SLPB SLP DIVIDE_8 VBUF VSS wake_toggle
xdivide_9 DIVIDE_8 SLPB SLP DIVIDE_9 VBUF VSS wake_toggle
xdivide_10 DIVIDE_9 SLPB SLP DIVIDE_10 VBUF VSS wake_toggle
xdivide_11 DIVIDE_10 SLPB SLP DIVIDE_11 VBUF VSS wake_toggle
xdivide_12 DIVIDE_11 SLPB SLP DIVIDE_12 VBUF VSS wake_toggle
xdivide_13 DIVIDE_12 SLPB SLP DIVIDE_13 VBUF VSS wake_toggle
xdivide_14 DIVIDE_13 SLPB SLP DIVIDE_14 VBUF VSS wake_toggle
xdivide_15 DIVIDE_14 SLPB SLP DIVIDE_15 VBUF VSS wake_toggle
xdivide_16 DIVIDE_15 SLPB SLP DIVIDE_16 VBUF VSS wake_toggle
* The seventeenth stage first rises after 2^16 = 65,536 edges, 64 frames of 1024 cycles.
xdivide_17 DIVIDE_16 SLPB SLP PERIOD VBUF VSS wake_toggle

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
xcount_1 COUNT_CLOCK COUNT_B COUNT COUNT_1 VBUF VSS wake_toggle
xcount_2 COUNT_1 COUNT_B COUNT COUNT_2 VBUF VSS wake_toggle
xcount_3 COUNT_2 COUNT_B COUNT COUNT_3 VBUF VSS wake_toggle
xcount_4 COUNT_3 COUNT_B COUNT COUNT_4 VBUF VSS wake_toggle
xcount_5 COUNT_4 COUNT_B COUNT COUNT_5 VBUF VSS wake_toggle
* The sixth stage first rises after 32 edges, three times the regulator's restart.
xcount_6 COUNT_5 COUNT_B COUNT DONE VBUF VSS wake_toggle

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

* logic reset, RUN and not SLP and READY
xmn_reset_run RESET_B RUN RESET_1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset_awake RESET_1 SLPB RESET_2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_reset_ready RESET_2 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_reset_run RESET_B RUN VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_reset_awake RESET_B SLPB VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_reset_ready RESET_B READY VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_reset_out RUNL RESET_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives seven shifters' force inputs and the logic's reset
xmp_reset_out RUNL RESET_B VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* logic clock, passed from the pin while awake and held low asleep
* A pass gate rather than a buffer keeps the logic's clock charge on the CLK pin, off the cell.
xmn_clock_pass CLKL SLPB CLK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 kOhm with its partner
xmp_clock_pass CLKL SLP CLK VBUF sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_clock_hold CLKL SLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wake
