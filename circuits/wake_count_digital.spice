* Event-driven view of the wake block's counters, for the whole-circuit decks
* It has the transistor netlist's ports, stages and clears (circuits/wake_count.spice), with each
* toggle stage as an XSPICE toggle flip-flop. A whole-circuit deck with the transistor counters
* costs about 2.9 times as much CPU, since their 578 MOSFETs outnumber the rest of the circuit
* (wake note). This view draws no current from VBUF beyond its two output buffers, so the decks
* that judge the sleep current use the transistor netlist.
.subckt wake_count CLK SLP SLPB EN PERIOD READY VBUF VSS

* read the inputs at half the nominal buffer
aread [CLK SLP EN] [d_clk d_slp d_enable] wake_count_read
.model wake_count_read adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
ahigh d_high wake_count_high
.model wake_count_high d_pullup(load=0)
aawake d_slp d_awake wake_count_gate
aenable_low d_enable d_enable_b wake_count_gate
.model wake_count_gate d_inverter(rise_delay=1n fall_delay=1n)

* periodic wake divider: counts CLK rising edges while asleep, cleared while awake
adivide_clock [d_clk d_slp] d_divide_clock wake_count_and
.model wake_count_and d_and(rise_delay=1n fall_delay=1n)
* Each stage toggles on a rising edge of the stage before's complement, which is the falling edge
* of its output, as the transistor stage does.
adivide_1 d_high d_divide_clock null d_awake d_divide_1 d_divide_1_b wake_count_toggle
adivide_2 d_high d_divide_1_b null d_awake d_divide_2 d_divide_2_b wake_count_toggle
adivide_3 d_high d_divide_2_b null d_awake d_divide_3 d_divide_3_b wake_count_toggle
adivide_4 d_high d_divide_3_b null d_awake d_divide_4 d_divide_4_b wake_count_toggle
adivide_5 d_high d_divide_4_b null d_awake d_divide_5 d_divide_5_b wake_count_toggle
adivide_6 d_high d_divide_5_b null d_awake d_divide_6 d_divide_6_b wake_count_toggle
adivide_7 d_high d_divide_6_b null d_awake d_divide_7 d_divide_7_b wake_count_toggle
adivide_8 d_high d_divide_7_b null d_awake d_divide_8 d_divide_8_b wake_count_toggle
adivide_9 d_high d_divide_8_b null d_awake d_divide_9 d_divide_9_b wake_count_toggle
adivide_10 d_high d_divide_9_b null d_awake d_divide_10 d_divide_10_b wake_count_toggle
adivide_11 d_high d_divide_10_b null d_awake d_divide_11 d_divide_11_b wake_count_toggle
adivide_12 d_high d_divide_11_b null d_awake d_divide_12 d_divide_12_b wake_count_toggle
adivide_13 d_high d_divide_12_b null d_awake d_divide_13 d_divide_13_b wake_count_toggle
adivide_14 d_high d_divide_13_b null d_awake d_divide_14 d_divide_14_b wake_count_toggle
adivide_15 d_high d_divide_14_b null d_awake d_divide_15 d_divide_15_b wake_count_toggle
adivide_16 d_high d_divide_15_b null d_awake d_divide_16 d_divide_16_b wake_count_toggle
* The seventeenth stage first rises after 2^16 = 65,536 edges, 64 frames of 1024 cycles.
adivide_17 d_high d_divide_16_b null d_awake d_period d_divide_17_b wake_count_toggle
.model wake_count_toggle d_tff(clk_delay=2n reset_delay=2n ic=0)

* ready counter: counts CLK rising edges while awake and not ready, cleared otherwise
acount_enable [d_slp d_ready] d_count wake_count_nor
.model wake_count_nor d_nor(rise_delay=1n fall_delay=1n)
acount_clear d_count d_count_b wake_count_gate
acount_clock [d_clk d_count] d_count_clock wake_count_and
acount_1 d_high d_count_clock null d_count_b d_count_1 d_count_1_b wake_count_toggle
acount_2 d_high d_count_1_b null d_count_b d_count_2 d_count_2_b wake_count_toggle
acount_3 d_high d_count_2_b null d_count_b d_count_3 d_count_3_b wake_count_toggle
acount_4 d_high d_count_3_b null d_count_b d_count_4 d_count_4_b wake_count_toggle
acount_5 d_high d_count_4_b null d_count_b d_count_5 d_count_5_b wake_count_toggle
* The sixth stage first rises after 32 edges, three times the regulator's restart.
acount_6 d_high d_count_5_b null d_count_b d_done d_count_6_b wake_count_toggle

* ready latch: set by EN low or DONE, held while awake, cleared by SLP
aready_hold [d_ready d_awake] d_ready_hold wake_count_and
aready [d_enable_b d_done d_ready_hold] d_ready wake_count_or
.model wake_count_or d_or(rise_delay=1n fall_delay=1n)

* drive the outputs, restored to VBUF's rails by an inverter pair as the transistor outputs are
adrive [d_period d_ready] [raw_period raw_ready] wake_count_drive
.model wake_count_drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=2n t_fall=2n)
xbuffer_period raw_period PERIOD VBUF VSS wake_count_buffer
xbuffer_ready raw_ready READY VBUF VSS wake_count_buffer
.ends wake_count

* Inverter pair on VBUF, as the transistor counters' output stages
.subckt wake_count_buffer A Y VBUF VSS
xfirst_p mid A VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_n mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_p Y mid VBUF VBUF sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_n Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
