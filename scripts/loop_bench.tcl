#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# loop_bench.tcl  --  loop ramp to the nominal code on transistors
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set nom [bench::nom]
set dir [bench::prepare]
set vdd [bench::env SIGNOFF_VDD]

# preset the arm to hold the trip amplitude at the nominal code
set found [bench::trip]
set ipre [expr {[dict get $found trip] / [dict get $found gain_nom]}]
puts [format "trip_mv = %.2f" [expr {1e3 * [dict get $found trip]}]]
puts [format "preset_ua = %.2f" [expr {1e6 * $ipre}]]

# ramp from EN, which also releases the logic's reset
set ten 10e-9
set params [dict merge [bench::trim_params $nom] [dict create ipre $ipre ten 10n en0 0]]
bench::run loop $params benches/loop.spice

set rows [xtal::read_table [file join $dir loop_wave] 4]
set rows [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3]}]
set edges [wave::crossings $rows 1 [expr {$vdd / 2.0}] 1]
set reach [wave::first_crossing $rows 2 [expr {$vdd / 2.0}] 1]
puts "clock_edges = [wave::count_edges $edges $ten $reach]"
puts [format "cycles = %.1f" [wave::cycles $edges $ten $reach]]
puts [format "rail_gap_pct = %.3f" [wave::rail_gap $rows 1 $vdd $edges $ten $reach]]
