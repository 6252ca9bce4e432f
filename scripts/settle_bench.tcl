#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# settle_bench.tcl  --  clock settling after RDY on transistors
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set nom [bench::nom]
set dir [bench::prepare]
set vdd [bench::env SIGNOFF_VDD]
set stop [expr {[info exists ::env(SETTLE_STOP)] ? $::env(SETTLE_STOP) : 400e-6}]

# arm preset to the trip amplitude at the nominal code
set found [bench::trip]
set ipre [expr {[dict get $found trip] / [dict get $found gain_nom]}]
puts [format "trip_mv = %.2f" [expr {1e3 * [dict get $found trip]}]]
puts [format "preset_ua = %.2f" [expr {1e6 * $ipre}]]

# T/200, so that the warp is -82 ppm and nearly constant
bench::run settle [dict create ipre $ipre stop $stop step [expr {1.0 / 24e6 / 200}]] benches/settle.spice

set rows [wave::windows [file join $dir settle_wave] 10e-6 [expr {$vdd / 2.0}]]
set final [lindex $rows end 1]
set settled 0.0
set fh [open [file join $dir settle_table] w]
foreach row $rows {
    lassign $row t f amplitude
    set ppm [expr {1e6 * ($f - $final) / $final}]
    puts $fh [format "%8.1f %14.3f %9.2f %7.1f" [expr {1e6 * $t}] $f $ppm [expr {1e3 * $amplitude}]]
    if {abs($ppm) > 20.0} { set settled [expr {$t + 5e-6}] }
}
close $fh
puts [format "final_hz = %.3f" $final]
puts [format "settle_us = %.1f" [expr {1e6 * $settled}]]
puts [format "amp_final_mv = %.1f" [expr {1e3 * [lindex $rows end 2]}]]
