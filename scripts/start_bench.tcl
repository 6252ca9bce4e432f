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

# The sign-off run ends at RDY. With "settle" the run goes on 100 us past
# RDY, where PC has settled (about 90 us at tt), and the clock is held against
# its final frequency over the last 10 us, in which PC must hold within 5 mV
# (about 1 ppm). That run is too long for CI.
if {$argv ni {{} settle}} { error "start_bench.tcl takes no argument or settle, not $argv" }
set settle_run [expr {$argv eq "settle"}]
set post_rdy [expr {$settle_run ? 100e-6 : 0}]
set final_span 10e-6
set pc_bound 0.005

set params [dict merge [bench::trim_params $nom] [dict create ipre $ipre ten 100n en0 0 post_rdy $post_rdy]]
set log [bench::run start $params benches/start.spice]

set code [bench::printed $log code]
set rdy [bench::printed $log rdy_at]
set en [bench::printed $log en_at]
puts "code_error = [expr {int($code) - $nom}]"
puts [format "rdy_us = %.2f" [expr {1e6 * ($rdy - $en)}]]

if {!$settle_run} exit

# clock against its final frequency after RDY
set vdd [bench::env SIGNOFF_VDD]
set windows [wave::windows [file join $dir start_clock] 2e-6 [expr {$vdd / 2.0}]]
set pc [xtal::read_table [file join $dir start_pc] 2]
set end [lindex $pc end 0]
set drift [wave::check_drift $pc [expr {$end - $final_span}] $end $pc_bound]
set final [wave::final_frequency $windows $final_span]
set settle [wave::clock_settle $windows $rdy $final 20 2e-6]
puts [format "pc_drift_mv = %.2f" [expr {1e3 * $drift}]]
puts [format "final_hz = %.1f" $final]
puts [format "clock_settle_us = %.2f" [expr {1e6 * $settle}]]
