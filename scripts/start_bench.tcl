#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# start_bench.tcl  --  whole start from EN on transistors at the trim code
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set nom [bench::nom]
set dir [bench::prepare]

# arm preset at 90% of the code-0 trip, so detection needs growth
set found [bench::trip]
set ipre [expr {0.9 * [dict get $found trip] / [dict get $found gain_min]}]
puts [format "trip_mv = %.2f" [expr {1e3 * [dict get $found trip]}]]
puts [format "preset_ua = %.2f" [expr {1e6 * $ipre}]]

set params [dict merge [bench::trim_params $nom] [dict create ipre $ipre ten 100n en0 0 post_rdy 70e-6]]
set log [bench::run start $params benches/start.spice]

set code [bench::printed $log code]
set rdy [bench::printed $log rdy_at]
set en [bench::printed $log en_at]
puts "code_error = [expr {int($code) - $nom}]"
puts [format "rdy_us = %.2f" [expr {1e6 * ($rdy - $en)}]]
