# Worst slack of the routed logic at one corner
set root [file normalize [file dirname [info script]]/..]
set results $root/build/flow/results/sky130hd/mppt/base
set platform $::env(FLOW_HOME)/platforms/sky130hd
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $::env(CORNER)
array set liberty {
  slow sky130_fd_sc_hd__ss_n40C_1v28.lib
  fast sky130_fd_sc_hd__ff_n40C_1v56.lib
}

# load one corner with the routed parasitics
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $cells/$liberty($corner)
read_db $results/6_final.odb
read_sdc $root/flow/mppt.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# write the worst of each check, then the paths behind them
set report $root/build/flow/slack_$corner.rpt
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $liberty($corner)"
puts $out "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [worst_slack -min]]"
close $out
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators
puts "slack report: $report"
