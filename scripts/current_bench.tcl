#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# current_bench.tcl  --  steady supply current after RDY
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set dir [bench::prepare]

# Runs at three presets around the regulated amplitude; the analog current
# at zero envelope growth is interpolated in the growth rate between the two
# runs that bracket it, since the rate follows the core current smoothly even
# where the regulator makes the current a steep function of amplitude.
set period [expr {1 / 24e6}]
set start [expr {60 * $period}]
set drift_bound 0.06
set log [bench::run current_analog {} benches/current_analog.spice]
set runs {}
foreach point {1 2 3} {
    set rows [xtal::read_table [file join $dir current_$point] 4]
    set end [lindex $rows end 0]
    lassign [wave::envelope_rate $rows 1 $period $start $end] rate amplitude noise
    wave::check_drift [lmap row $rows {list [lindex $row 0] [lindex $row 3]}] $start $end $drift_bound
    lappend runs [list $amplitude $rate $noise [bench::printed $log analog_ua_$point]]
}
set analog ""
set runs [lsort -real -index 0 $runs]
foreach low [lrange $runs 0 end-1] high [lrange $runs 1 end] {
    if {[lindex $low 1] > 0 && [lindex $high 1] <= 0} {
        set analog [wave::zero_between [list [lindex $low 3] {*}[lrange $low 1 2]] [list [lindex $high 3] {*}[lrange $high 1 2]]]
        puts [format "bracket_low_ua = %.2f" [lindex $high 3]]
        puts [format "bracket_high_ua = %.2f" [lindex $low 3]]
    }
}
if {$analog eq ""} { error "the presets do not bracket the regulated amplitude: [lmap run $runs {lindex $run 1}] 1/s" }

# A transistor run of the cells through 41 slots takes over half an hour, so
# the logic settles at code 0 here. After RDY its only activity is the clock
# gate, which does not depend on the code.
set log [bench::run current_logic {} benches/current_logic.spice]
set rdy [bench::printed $log rdy_at]
if {$rdy > 1e-6} { error "RDY rose at $rdy s, inside the averaging window" }
set logic [bench::printed $log logic_ua]

puts [format "analog_ua = %.2f" $analog]
puts [format "logic_ua = %.3f" $logic]
puts [format "idd_ua = %.2f" [expr {$analog + $logic}]]
