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

set params [dict merge [bench::trim_params $nom] [dict create ipre 5e-9 ten $ten en0 0 stop $stop]]
bench::run startlong $params benches/startlong.spice

# one row a microsecond: XI amplitude, the highest saved line that is on
# (lines 0, 4, ..., 40), RDY
set lines {0 4 8 12 16 20 24 28 32 36 40}
set fh [open [file join $dir startlong_wave] r]
set out [open [file join $dir startlong_record] w]
puts $out "# time_s amplitude_v code_at_least rdy"
set start 0.0
set high -1e99
set low 1e99
set rdy_at ""
while {[gets $fh line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 28} { error "startlong_wave: expected 28 columns" }
    set t [lindex $fields 0]
    set xi [lindex $fields 1]
    if {$t > $start + 1e-6} {
        set code -1
        foreach index $lines position {7 9 11 13 15 17 19 21 23 25 27} {
            if {[lindex $fields $position] > $vdd / 2.0} { set code [expr {$index + 1}] }
        }
        set rdy [expr {[lindex $fields 5] > $vdd / 2.0}]
        if {$rdy && $rdy_at eq ""} { set rdy_at $t }
        puts $out [format "%.4e %.5f %d %d" [expr {$start + 0.5e-6}] [expr {0.5 * ($high - $low)}] [expr {max($code, 0)}] $rdy]
        set start [expr {$start + 1e-6}]
        set high -1e99
        set low 1e99
    }
    if {$xi > $high} { set high $xi }
    if {$xi < $low} { set low $xi }
}
close $fh
close $out
if {$rdy_at eq ""} { error "RDY did not rise within [expr {1e6 * $stop}] us" }
puts [format "rdy_us = %.1f" [expr {1e6 * ($rdy_at - $ten)}]]
