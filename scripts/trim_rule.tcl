#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_rule.tcl  --  trim-table rule against settled transients
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] settled_gm.tcl]

# Arm presets 2% on either side of the settled swing, which the drive runs
# find, so that both runs stay inside the regulation band. Two other codes
# can be given as arguments.
set spread 0.02
set drift_bound 0.06
set codes {10 60}
if {[llength $argv] == 2} { set codes $argv }
set cycles 300
set window 100
set steps 100

# ---- AC rule --------------------------------------------------------------

set dir [bench::prepare]
set period [expr {1 / 24e6}]

# Drive runs at the checked codes alone when they are anchors of the
# large-signal load, since the lines through the other anchors then play
# no part.
set anchors $codes
foreach code $codes {
    if {$code ni $settled::anchors} { set anchors $settled::anchors }
}
foreach code [lsort -integer -unique [concat $codes $anchors]] {
    lassign [settled::solve [dict get [settled::run_codes trimrule_ac$code $code $code] $code]] f g
    dict set ac $code $f
    puts [format "ac_ppm_%d = %.3f" $code [expr {($f / 24e6 - 1) * 1e6}]]
    puts [format "cancel_ms_%d = %.4f" $code [expr {1e3 * $g}]]
}

# ---- drive runs and settled transients ------------------------------------

set drives [dict create]
foreach code $anchors { dict set drives $code [dict get $ac $code] }
set loads [settled::drive_loads trimdrive $drives]

# settled XI swing of the anchors
set levels {}
foreach code $anchors {
    set amplitude [lindex [dict get $loads $code] 0]
    lappend levels [expr {$amplitude / [settled::level_drive [dict get $ac $code] 1.0]}]
}
set level [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
puts [format "settled_mv = %.1f" [expr {1e3 * $level}]]

set jobs {}
foreach code $codes {
    set ipre [settled::level_drive [dict get $ac $code] $level]
    foreach scale [list [expr {1 - $spread}] [expr {1 + $spread}]] side {0 1} {
        lappend jobs trimrule_${code}_$side \
            [dict create code $code side $side ipre [expr {$scale * $ipre}] cycles $cycles steps $steps] \
            benches/trimrule_tran.spice
    }
}
bench::run_parallel $jobs

set line {}
foreach code $anchors {
    lassign [dict get $loads $code] amplitude load added
    puts [format "drive_ma_%d = %.4f" $code [expr {1e3 * $amplitude}]]
    puts [format "added_pf_%d = %.4f" $code [expr {1e12 * $added}]]
    lappend line $code $added
}
foreach code $codes {
    set f [settled::large_frequency [dict get $ac $code] [settled::added_load $line $code]]
    dict set rule $code $f
    puts [format "rule_ppm_%d = %.3f" $code [expr {($f / 24e6 - 1) * 1e6}]]
}

set t1 [expr {$cycles * $period}]
set t0 [expr {$t1 - $window * $period}]
foreach code $codes {
    set points {}
    foreach side {0 1} {
        set table [xtal::read_table [file join $dir trimtran_${code}_$side] 6]
        set rows [lmap row $table {list [lindex $row 0] [lindex $row 3]}]
        set pc [lmap row $table {list [lindex $row 0] [lindex $row 5]}]
        set drift [wave::check_drift $pc $t0 $t1 $drift_bound]
        puts [format "pc_drift_%d_%d_mv = %.1f" $code $side [expr {1e3 * $drift}]]
        lassign [settled::tran_frequency $rows 1 $t0 $t1] f growth noise
        puts [format "growth_%d_%d = %.1f" $code $side $growth]
        puts [format "growth_noise_%d_%d = %.2f" $code $side $noise]
        lappend points [list $f $growth $noise]
    }
    set f [settled::zero_growth {*}$points]
    dict set tran $code $f
    puts [format "tran_ppm_%d = %.3f" $code [expr {($f / 24e6 - 1) * 1e6}]]
    puts [format "error_ppm_%d = %.3f" $code [expr {([dict get $rule $code] - $f) / 24e6 * 1e6}]]
}

# ---- figures --------------------------------------------------------------

lassign $codes low high
proc span {freqs low high} {
    expr {([dict get $freqs $low] - [dict get $freqs $high]) / 24e6 * 1e6}
}
set span_rule [span $rule $low $high]
set span_tran [span $tran $low $high]
puts [format "span_ac_ppm = %.3f" [span $ac $low $high]]
puts [format "span_rule_ppm = %.3f" $span_rule]
puts [format "span_tran_ppm = %.3f" $span_tran]
puts [format "span_error_ppm = %.3f" [expr {abs($span_rule - $span_tran)}]]
