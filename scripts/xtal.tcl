# ---------------------------------------------------------------------------
# xtal.tcl  --  crystal figures from ngspice tables
# ---------------------------------------------------------------------------

namespace eval xtal {
    variable lm 5.791e-3
    variable cm 7.6e-15
    variable pi 3.14159265358979
}

# ---- tables ---------------------------------------------------------------

# Rows of numbers from a wrdata file, ncol columns each; anything else fails.
proc xtal::read_table {path ncol} {
    if {![file readable $path]} { error "no table $path" }
    set fh [open $path r]
    set rows {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $ncol} {
            close $fh
            error "$path: expected $ncol columns: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $fh
                error "$path: not a number: $value"
            }
        }
        lappend rows $line
    }
    close $fh
    if {[llength $rows] < 2} { error "$path: fewer than two rows" }
    return $rows
}

# ---- resonance with the motional arm --------------------------------------

# Rows of {f re(Z) im(Z)}, Z being what the circuit presents to the arm.
# Returns {f rn} where the arm's reactance cancels im(Z); rn = -re(Z) there.
proc xtal::arm_resonance {rows} {
    variable lm
    variable cm
    variable pi
    set previous {}
    set found {}
    foreach row $rows {
        lassign $row f re im
        set w [expr {2.0 * $pi * $f}]
        set s [expr {$im + $w * $lm - 1.0 / ($w * $cm)}]
        if {$previous ne ""} {
            lassign $previous f0 re0 s0
            if {$s0 < 0 && $s >= 0 || $s0 > 0 && $s <= 0} {
                if {$found ne ""} { error "more than one resonance in the sweep" }
                set k [expr {$s0 == $s ? 0.0 : $s0 / ($s0 - $s)}]
                set found [list [expr {$f0 + $k * ($f - $f0)}] \
                               [expr {-($re0 + $k * ($re - $re0))}]]
            }
        }
        set previous [list $f $re $s]
    }
    if {$found eq ""} { error "no resonance in the sweep" }
    return $found
}

# ---- trim figures ---------------------------------------------------------

# Frequencies of codes 0..63; the window is centred on the code nearest target.
# Returns a dict: nom plus_ppm minus_ppm step_max_ppm reversals.
proc xtal::trim_figures {freqs target {window 50.0}} {
    set count [llength $freqs]
    if {$count < 2} { error "need the frequency of every code" }
    set nom 0
    for {set code 1} {$code < $count} {incr code} {
        if {abs([lindex $freqs $code] - $target) < abs([lindex $freqs $nom] - $target)} {
            set nom $code
        }
    }
    set fnom [lindex $freqs $nom]
    set ppm {}
    foreach f $freqs { lappend ppm [expr {($f / $fnom - 1.0) * 1e6}] }

    set plus 0.0
    set minus 0.0
    foreach p $ppm {
        if {$p > $plus} { set plus $p }
        if {-$p > $minus} { set minus [expr {-$p}] }
    }

    # a step counts when either end lies in the window
    set step_max 0.0
    set reversals 0
    for {set code 1} {$code < $count} {incr code} {
        set upper [lindex $ppm [expr {$code - 1}]]
        set lower [lindex $ppm $code]
        if {abs($upper) > $window && abs($lower) > $window} continue
        set step [expr {$upper - $lower}]
        if {$step > $step_max} { set step_max $step }
        if {$step <= 0} { incr reversals }
    }
    return [dict create nom $nom plus_ppm $plus minus_ppm $minus \
                step_max_ppm $step_max reversals $reversals ppm $ppm]
}

# ---- phase noise ----------------------------------------------------------

# SSB phase noise in dBc/Hz at offset df. The noise voltage density en
# (V/sqrt(Hz)) in series with the arm, which carries a motional current of peak
# im, sees 2 Lm dw near resonance. The floor is the sum of the uncorrelated
# densities in the list vn, each referred to a node swinging a peak of
# amplitude. Half of each noise is phase noise.
proc xtal::phase_noise {en im vn amplitude df} {
    variable lm
    variable pi
    if {[llength $vn] == 0} { error "phase noise needs a floor density" }
    foreach value [concat [list $en $im $amplitude $df] $vn] {
        if {![string is double -strict $value] || $value <= 0} {
            error "phase noise needs positive inputs"
        }
    }
    set z [expr {2.0 * $lm * 2.0 * $pi * $df}]
    set resonator [expr {($en * $en) / ($z * $z * $im * $im)}]
    set floor 0.0
    foreach density $vn {
        set floor [expr {$floor + ($density * $density) / ($amplitude * $amplitude)}]
    }
    return [expr {10.0 * log10($resonator + $floor)}]
}
