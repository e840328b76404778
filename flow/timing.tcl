# Routed waltz_cal at one corner, with 5 % derates early and late

foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design waltz_cal
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
set report $::env(REPORT)
if { ![check_setup -verbose > $report] } {
  error "the constraints leave paths untimed, see $report"
}
report_parasitic_annotation >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report

# Figures
puts "period_div64 [get_property [get_clocks div64] period]"
puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"
