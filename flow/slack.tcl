# Worst slack of the routed logic at one corner
set root [file normalize [file dirname [info script]]/..]
set work $root/build/flow
set results $work/results/sky130hd/mppt/base
set platform $::env(FLOW_HOME)/platforms/sky130hd
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $::env(CORNER)
array set liberty {
  slow sky130_fd_sc_hd__ss_n40C_1v28.lib
  fast sky130_fd_sc_hd__ff_n40C_1v56.lib
}
array set wiring {
  slow max
  fast min
}

# load one corner's Liberty and the routed design
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $cells/$liberty($corner)
read_db $results/6_final.odb

# Extract the wiring afresh with the kit's rules for this corner's RC, because the flow's own
# SPEF is nominal: maximum RC at the slow corner, minimum RC at the fast one.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$wiring($corner).calibre
set spef $work/mppt_rc$wiring($corner).spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $spef
file delete mppt.totCap

read_sdc $root/flow/mppt.sdc
set_propagated_clock [all_clocks]
read_spef $spef

# write the worst of each check, then the paths behind them
set report $work/slack_$corner.rpt
set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $liberty($corner)"
puts $out "parasitics [file tail $rules]"
puts $out "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns [format %.4f [worst_slack -min]]"
close $out
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators
check_setup -verbose
puts "slack report: $report"
