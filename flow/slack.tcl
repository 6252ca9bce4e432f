# ---------------------------------------------------------------------------
# slack.tcl  --  worst slacks of the routed loop at one corner
# ---------------------------------------------------------------------------

foreach name {SLACK_ODB SLACK_LIB SLACK_SDC SLACK_SPEF} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "slack.tcl: $name is missing"
        exit 1
    }
}

# One corner
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# Constraint gaps
with_output_to_variable setup_text { check_setup -verbose }
puts $setup_text
puts "constraint_warnings = [regexp -all -line {^Warning} $setup_text]"

# Paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Slew, capacitance and fanout limits
with_output_to_variable limit_text {
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}
puts $limit_text
puts "limit_violations = [regexp -all {VIOLATED} $limit_text]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
