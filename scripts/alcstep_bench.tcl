#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# alcstep_bench.tcl  --  envelope kick of the regulated oscillator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] alcloop.tcl]

set started [clock milliseconds]
set dir [bench::prepare]
set code [expr {[llength $argv] > 0 ? [lindex $argv 0] : [bench::nom]}]

# The loop settles for 40 us from a preset below the regulated amplitude,
# then 230 ohm of added loss for 0.5 us lowers the envelope by about 1%.
# The kick goes down because above the regulated point the core soon sits
# at I_min, where the envelope falls at a rate set by the arm alone.
set tkick 40e-6
set dkick 0.5e-6
set rkick -230
set stop  80e-6
set span  [expr {20 * $alcloop::period}]
set band  0.1

bench::run alcstep [dict create code $code target 0.24 rkick $rkick tkick $tkick dkick $dkick stop $stop] \
    benches/alcstep.spice
set rows [alcloop::envelope [file join $dir alcstep_wave]]
set fh [open [file join $dir alcstep_record] w]
puts $fh "# time_us amplitude_mv current_ua pc_v"
foreach row $rows {
    lassign $row t a i pc
    puts $fh [format "%9.4f %8.3f %8.3f %7.4f" [expr {1e6 * $t}] [expr {1e3 * $a}] [expr {1e6 * $i}] $pc]
}
close $fh

set figures [alcloop::kick_figures $rows $tkick [expr {$tkick + $dkick}] $span $band]
puts "code = $code"
puts [format "amp_before_mv = %.2f" [expr {1e3 * [dict get $figures before]}]]
puts [format "amp_peak_mv = %.2f" [expr {1e3 * [dict get $figures peak]}]]
puts [format "amp_final_mv = %.2f" [expr {1e3 * [dict get $figures final]}]]
puts [format "kick_pct = %.2f" [expr {100.0 * ([dict get $figures peak] / [dict get $figures final] - 1.0)}]]
puts [format "overshoot_pct = %.1f" [dict get $figures overshoot_pct]]
puts [format "settle_us = %.2f" [expr {1e6 * [dict get $figures settle_s]}]]
puts [format "current_final_ua = %.2f" [expr {1e6 * [lindex [alcloop::mean_of $rows [expr {$stop - $span}] $stop] 2]}]]
puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
