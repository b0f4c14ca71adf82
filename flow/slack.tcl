# =============================================================================
# slack.tcl   routed sequencer timing at one corner
# =============================================================================

set corner   $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results  $::env(FLOW_RESULTS)

# Liberty and RC scale of each corner. The kit ships one set of extraction
# rules, so 10 % more wire R and C stands in for maximum RC at the slow corner
# and 10 % less for minimum RC at the fast one.
array set liberty {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
array set rc_scale {
    slow 1.1
    fast 0.9
}
if {![info exists liberty($corner)]} {
    puts stderr "slack: unknown corner $corner"
    exit 1
}

# -----------------------------------------------------------------------------
# Design, constraints and parasitics
# -----------------------------------------------------------------------------

# The gated clock, the state registers and the gate enable close a loop
# through the registers, which the timer cuts at the enable gate when it
# reads the design. Dynamic loop breaking, set before the read, lets paths
# from the state registers pass that cut once, so they reach the gate check.
sta::set_dynamic_loop_breaking 1

read_liberty $platform/lib/$liberty($corner)
read_db $results/5_route.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_scale($corner) -cc_factor $rc_scale($corner) \
    -gndc_factor $rc_scale($corner)
write_spef $results/6_$corner.spef
read_spef $results/6_$corner.spef

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

report_disabled_edges
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -generated_clocks
report_checks -to [get_pins gate.output_gate/B] -unconstrained -path_delay max \
    -group_path_count 20 -endpoint_path_count 20 -format end
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack $corner setup [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "slack $corner hold [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
