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

set rdy_at [wave::start_record [file join $dir startlong_wave] [file join $dir startlong_record] $vdd]
if {$rdy_at eq ""} { error "RDY did not rise within [expr {1e6 * $stop}] us" }
puts [format "rdy_us = %.1f" [expr {1e6 * ($rdy_at - $ten)}]]
