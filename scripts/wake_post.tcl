#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# wake_post.tcl  --  EN to the bias points and the core current
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] xtal.tcl]
source [file join [file dirname [info script]] wave.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set table [xtal::read_table [file join $dir wake_wave] 10]
set rows [lmap row $table {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5] [lindex $row 7] [lindex $row 9]}]
set end [lindex $rows end 0]
set en [wave::first_crossing $rows 1 [expr {$vdd / 2.0}] 1]

# final values: the mean of the last microsecond
set core 0.0
foreach col {2 3} {
    set settled [wave::settle $rows $col [wave::mean_after $rows $col [expr {$end - 1e-6}]] 0.05]
    set core [expr {max($core, $settled - $en)}]
}
set squarer [expr {[wave::settle $rows 4 [wave::mean_after $rows 4 [expr {$end - 1e-6}]] 0.05] - $en}]

# the regulator gives I_max with no swing on XI: the core current within 10%
set current [wave::mean_after $rows 5 [expr {$end - 1e-6}]]
set regulator [expr {[wave::settle $rows 5 $current 0.10] - $en}]
puts [format "core_current_ua = %.1f" [expr {1e6 * abs($current)}]]
puts [format "regulator_us = %.3f" [expr {1e6 * $regulator}]]
puts [format "core_us = %.3f" [expr {1e6 * $core}]]
puts [format "squarer_us = %.3f" [expr {1e6 * $squarer}]]
