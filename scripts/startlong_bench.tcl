#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# startlong_bench.tcl  --  whole start from 5 nA on transistors
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set nom [bench::nom]
set dir [bench::prepare]
set vdd [bench::env SIGNOFF_VDD]
set stop [expr {[info exists ::env(START_STOP)] ? $::env(START_STOP) : 450e-6}]
set ten 100e-9

# settling windows, the start-up band, and the hold inside it with PC still
set window 5e-6
set band   20e-6
set pc_step 1e-3
set hold   50e-6

set params [dict merge [bench::trim_params $nom] [dict create ipre 5e-9 ten $ten en0 0 stop $stop]]
bench::run startlong $params benches/startlong.spice

set rdy_at [wave::start_record [file join $dir startlong_wave] [file join $dir startlong_record] $vdd]
if {$rdy_at eq ""} { error "RDY did not rise within [expr {1e6 * $stop}] us" }
puts [format "rdy_us = %.1f" [expr {1e6 * ($rdy_at - $ten)}]]

# ---- settling -------------------------------------------------------------

set rows [wave::settle_windows [file join $dir startlong_settle] $window [expr {$vdd / 2.0}]]
set fh [open [file join $dir startlong_table] w]
puts $fh "# time_us ppm amplitude_mv pc_v icore_ua"
foreach row $rows {
    lassign $row t f amplitude pc icore
    set ppm [expr {$f eq "" ? "-" : [format %.2f [expr {1e6 * ($f / [lindex $rows end 1] - 1.0)}]]}]
    puts $fh [format "%7.1f %9s %7.1f %.4f %7.2f" [expr {1e6 * ($t - $ten)}] $ppm \
                  [expr {1e3 * $amplitude}] $pc [expr {1e6 * $icore}]]
}
close $fh

set settled [wave::settled_clock $rows $window $band $pc_step $hold]
set startup [expr {[dict get $settled startup] - $ten}]
puts [format "startup_us = %.1f" [expr {1e6 * $startup}]]
puts [format "after_rdy_us = %.1f" [expr {1e6 * ([dict get $settled startup] - $rdy_at)}]]
puts [format "inside_us = %.1f" [expr {1e6 * [dict get $settled inside]}]]
puts [format "final_hz = %.3f" [dict get $settled final]]
puts [format "pc_final_v = %.4f" [dict get $settled pc]]
puts [format "icore_final_ua = %.2f" [expr {1e6 * [lindex $rows end 4]}]]
puts [format "amp_final_mv = %.1f" [expr {1e3 * [lindex $rows end 2]}]]
