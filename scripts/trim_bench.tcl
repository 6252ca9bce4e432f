#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_bench.tcl  --  trim range, steps and monotonicity at the settled gm
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] settled_gm.tcl]

set target 24.0e6

# ---- per-code frequencies -------------------------------------------------

set dir [bench::prepare]
set coefficients [settled::run_codes trim 0 63]
set settled [settled::code_points $coefficients]
set direct [lmap code [lsort -integer [dict keys $coefficients]] {
    settled::dc_point [dict get $coefficients $code]
}]

# ---- figures --------------------------------------------------------------

# The rows judge the settled figures. The DC-point ones, where the core runs
# at its full small-signal gm, are printed beside them without a row.
set figures [xtal::trim_figures [lmap point $settled {lindex $point 0}] $target]
set figures_dc [xtal::trim_figures [lmap point $direct {lindex $point 0}] $target]
foreach {suffix result} [list "" $figures _dc $figures_dc] {
    puts "nom_code$suffix = [dict get $result nom]"
    foreach name {plus minus step_max} {
        puts [format "%s%s_ppm = %.3f" $name $suffix [dict get $result ${name}_ppm]]
    }
    puts "reversals$suffix = [dict get $result reversals]"
}

set nom [dict get $figures nom]
lassign [lindex $settled $nom] f_nom cancel_nom
puts [format "cancel_ms = %.4f" [expr {1e3 * $cancel_nom}]]
puts [format "dc_shift_ppm = %.3f" [expr {([lindex $direct $nom 0] / $f_nom - 1.0) * 1e6}]]

# ---- table of codes -------------------------------------------------------

set fh [open [file join $dir trim_table.csv] w]
puts $fh "code,f_hz,ppm,rn_ohm,f_dc_hz,cancel_ms"
set code 0
foreach point $settled ppm [dict get $figures ppm] dc $direct {
    lassign $point f cancel
    lassign $dc f_dc rn
    puts $fh [format "%d,%.2f,%.3f,%.1f,%.2f,%.4f" $code $f $ppm $rn $f_dc [expr {1e3 * $cancel}]]
    incr code
}
close $fh
