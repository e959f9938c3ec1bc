# Power of the routed logic over one search and its hold
set root [file normalize [file dirname [info script]]/..]
set work $root/build/flow
set results $work/results/sky130hd/mppt/base
set platform $::env(FLOW_HOME)/platforms/sky130hd
set liberty $::env(LIBERTY)

# load one Liberty with the routed parasitics and the simulated activity
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$liberty.lib
read_db $results/6_final.odb
read_sdc $root/flow/mppt.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
read_vcd -scope mppt_power_tb/dut $work/mppt_search.vcd

# write the report
set report $work/power_$liberty.rpt
set out [open $report w]
puts $out "liberty sky130_fd_sc_hd__$liberty.lib"
puts $out "activity mppt_search.vcd"
close $out
report_activity_annotation >> $report
report_power -digits 6 >> $report
report_power -digits 6
puts "power report: $report"
