#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trimproc_bench.tcl  --  production trim against the best code
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] settled_gm.tcl]
source [file join [file dirname [info script]] .. trim cisvel_trim.tcl]

set table [trim::read_table [file join $bench::root trim cisvel_trim_table.csv]]
set nom [dict get $table nom_code]

if {$nom != [bench::nom]} { error "the table's nominal code $nom is not the benches' [bench::nom]" }
set target [dict get $table target_hz]

# The large-signal load that the table adds to the AC rule, at tt, is added
# to this sample's AC rule as well, because drive runs at every sample
# would take several minutes each.
set anchors [trim::large_anchors $table]

# A sample draws its crystal from its seed; a corner has no seed and takes
# both ends of the tolerance and the middle.
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
if {$seed ne ""} {
    set offsets [list [settled::crystal_offset $seed]]
} else {
    set offsets {-30.0 0.0 30.0}
}

# ---- per-code frequencies of this sample ----------------------------------

bench::prepare
set coefficients [settled::run_codes trimproc 0 63]

# ---- trim each crystal ----------------------------------------------------

set worst ""
foreach offset $offsets {
    set lm [settled::lm_offset $offset]
    set freqs {}
    set code 0
    foreach point [settled::code_points $coefficients $lm] {
        lappend freqs [settled::large_frequency [lindex $point 0] [settled::added_load $anchors $code] $lm]
        incr code
    }

    set measured [lindex $freqs $nom]
    set chosen [trim::code $table $measured]
    set best 0
    set code 0
    foreach f $freqs {
        if {abs($f - $target) < abs([lindex $freqs $best] - $target)} { set best $code }
        incr code
    }
    set excess [expr {1e6 * (abs([lindex $freqs $chosen] - $target)
                             - abs([lindex $freqs $best] - $target)) / $target}]

    set tag [expr {[llength $offsets] > 1 ? [format "_%s%02.0f" [expr {$offset < 0 ? "m" : "p"}] [expr {abs($offset)}]] : ""}]
    puts [format "offset_ppm%s = %.3f" $tag $offset]
    puts [format "measured_hz%s = %.3f" $tag $measured]
    puts [format "chosen%s = %d" $tag $chosen]
    puts [format "best%s = %d" $tag $best]
    puts [format "error_ppm%s = %.3f" $tag [expr {1e6 * ([lindex $freqs $chosen] / $target - 1)}]]
    if {$tag ne ""} { puts [format "excess_ppm%s = %.3f" $tag $excess] }
    if {$worst eq "" || $excess > $worst} { set worst $excess }
}
puts [format "excess_ppm = %.3f" $worst]
