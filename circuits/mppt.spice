* Search logic in co-simulation
.subckt mppt CLK RUN CMP OV TEST TSENSE MSEL1 MSEL0 SER1 SER2 SER3 SNS RST TST STOP SLEEP VLOG VSS

* read the pins into the logic
* One threshold, because an unknown band between two thresholds makes each clock edge
* pass through X, and Verilog counts both 0 to X and X to 1 as rising edges.
aread [MSEL1 MSEL0 TSENSE TEST OV CMP RUN CLK] [d_msel1 d_msel0 d_tsense d_test d_ov d_cmp d_run d_clk] mppt_read
.model mppt_read adc_bridge(in_low=0.7 in_high=0.7 rise_delay=1n fall_delay=1n)

* run the search in Icarus; vectors are listed most significant bit first
alogic [d_msel1 d_msel0 d_tsense d_test d_ov d_cmp d_run d_clk] [d_sleep d_stop d_tst d_rst d_sns d_ser3 d_ser2 d_ser1] null mppt_logic
.model mppt_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/mppt.vvp"]

* drive the outputs; an unknown output sits at mid-rail so the benches can see it
adrive [d_sleep d_stop d_tst d_rst d_sns d_ser3 d_ser2 d_ser1] [raw_sleep raw_stop raw_tst raw_rst raw_sns raw_ser3 raw_ser2 raw_ser1] mppt_drive
.model mppt_drive dac_bridge(out_low=0 out_high=1.4 out_undef=0.7 t_rise=2n t_fall=2n)

* buffer each output on VLOG
xbuf_ser1 raw_ser1 SER1 VLOG VSS logic_buffer
xbuf_ser2 raw_ser2 SER2 VLOG VSS logic_buffer
xbuf_ser3 raw_ser3 SER3 VLOG VSS logic_buffer
xbuf_sns raw_sns SNS VLOG VSS logic_buffer
xbuf_rst raw_rst RST VLOG VSS logic_buffer
xbuf_tst raw_tst TST VLOG VSS logic_buffer
xbuf_stop raw_stop STOP VLOG VSS logic_buffer
xbuf_sleep raw_sleep SLEEP VLOG VSS logic_buffer

* draw the logic's charge from VLOG at each clock edge
* The controller bench measures this load's current through vload_probe and leaves it out of
* its total, because the logic's own share comes from the post-route power report.
vload_probe VLOG load_supply 0
xload_p load CLK load_supply load_supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n load CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated switched capacitance of about 150 cells, 2 pC a cycle at 1.4 V
cload load VSS 1.4p
.ends

* Inverter pair on VLOG
.subckt logic_buffer A Y VLOG VSS
xfirst_p mid A VLOG VLOG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfirst_n mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsecond_p Y mid VLOG VLOG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsecond_n Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
