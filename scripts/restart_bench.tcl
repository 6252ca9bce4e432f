#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# restart_bench.tcl  --  restart after EN low, on transistors
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set dir [bench::prepare]
set vdd [bench::env SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]

# A low trim code keeps the run short. The arm is preset to 200 mV at code 0,
# above the highest allowed trip, so the loop steps at every slot.
set trim 4
set found [bench::gain]
set ipre [expr {0.2 / [dict get $found gain_min]}]
set tlow 4e-6
set thigh 5e-6
set params [dict merge [bench::trim_params $trim] \
                [dict create ipre $ipre ten 10n en0 0 tlow $tlow thigh $thigh]]
bench::run restart $params benches/restart.spice

# columns: time, RDY, then T0 to T5
set table [xtal::read_table [file join $dir restart_wave] 14]
set rows [lmap row $table {
    list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5] [lindex $row 7] \
        [lindex $row 9] [lindex $row 11] [lindex $row 13]
}]
set lines {2 3 4 5 6 7}

# first RDY, then the code while EN is low and just after it returns
set ready [wave::first_crossing $rows 1 $half 1]
if {$ready > $tlow} { error "RDY did not rise before EN fell" }
set again {}
foreach t [wave::crossings $rows 1 $half 1] {
    if {$t > $thigh} {
        set again $t
        break
    }
}
if {$again eq ""} { error "RDY did not return after the restart" }
puts [format "rdy_us = %.3f" [expr {1e6 * $ready}]]
puts "code_before = [wave::code_at $rows $lines [expr {$tlow - 10e-9}] $half]"
puts "start_code = [wave::code_at $rows $lines [expr {$thigh + 150e-9}] $half]"
puts [format "rdy_again_us = %.3f" [expr {1e6 * ($again - $thigh)}]]
puts "code_error = [expr {[wave::code_at $rows $lines $again $half] - $trim}]"
