#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_post.tcl  --  trim range, steps and monotonicity
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] xtal.tcl]

set dir $env(SIGNOFF_DIR)
set freqs {}
set rns {}
for {set code 0} {$code < 64} {incr code} {
    set table [xtal::read_table [file join $dir trim_code$code] 3]
    lassign [xtal::arm_resonance $table] f rn
    lappend freqs $f
    lappend rns $rn
}

set figures [xtal::trim_figures $freqs 24.0e6]
puts "nom_code = [dict get $figures nom]"
foreach name {plus_ppm minus_ppm step_max_ppm} {
    puts [format "%s = %.3f" $name [dict get $figures $name]]
}
puts "reversals = [dict get $figures reversals]"

# the table of codes, for the datasheet
set fh [open [file join $dir trim_table.csv] w]
puts $fh "code,f_hz,ppm,rn_ohm"
set code 0
foreach f $freqs p [dict get $figures ppm] rn $rns {
    puts $fh [format "%d,%.2f,%.3f,%.1f" $code $f $p $rn]
    incr code
}
close $fh
