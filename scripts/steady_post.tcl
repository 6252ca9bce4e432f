#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# steady_post.tcl  --  regulated amplitude at two codes
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] xtal.tcl]
source [file join [file dirname [info script]] wave.tcl]

set dir $env(SIGNOFF_DIR)
set period [expr {1 / 24e6}]
set start [expr {60 * $period}]

# PC bound over each window. Inside the regulation band PC follows the
# envelope (up to about 45 mV over 40 cycles at ss_cold); a regulator still
# settling from the preset moves it by 100 to 300 mV.
set drift_bound 0.06

foreach label {nom 63} {
    set pairs {}
    set drift 0.0
    foreach point {1 2 3} {
        set rows [xtal::read_table [file join $dir steady_${label}_$point] 4]
        set end [lindex $rows end 0]
        set rate [wave::envelope_rate $rows 1 $period $start $end]
        lappend pairs $rate
        set pc [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
        set moved [wave::check_drift $pc $start $end $drift_bound]
        set drift [expr {max($drift, abs($moved))}]
        puts [format "rate_%s_%d = %.0f" $label $point [lindex $rate 0]]
    }
    puts [format "amp%s_mv = %.1f" $label [expr {1e3 * [wave::zero_growth $pairs]}]]
    puts [format "pc_drift_%s_mv = %.1f" $label [expr {1e3 * $drift}]]
}
