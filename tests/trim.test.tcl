# ---------------------------------------------------------------------------
# trim.test.tcl  --  tests of the settled-gm rule and the trim procedure
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts settled_gm.tcl]
source [file join $here .. trim cisvel_trim.tcl]
set cases [file join $here cases]

# ---- helpers --------------------------------------------------------------

# Frequency of a code of a test table's pulling model: node load 4 pF plus
# k times the on-chip part, Ceff = 1.5 pF + node / 2, crystal moved by ppm.
proc model_f {base unit code k ppm} {
    set node [expr {4e-12 + $k * ($base + $unit * $code)}]
    set ceff [expr {1.5e-12 + $node / 2.0}]
    expr {23.99e6 * (1.0 + 1e-6 * $ppm) * sqrt(1.0 + 7.6e-15 / $ceff)}
}

proc model_best {base unit k ppm} {
    set best 0
    for {set code 1} {$code < 64} {incr code} {
        if {abs([model_f $base $unit $code $k $ppm] - 24e6) < abs([model_f $base $unit $best $k $ppm] - 24e6)} {
            set best $code
        }
    }
    return $best
}

# chosen code's error less the best code's, in ppm
proc model_excess {base unit k ppm chosen} {
    set best [model_best $base $unit $k $ppm]
    expr {1e6 * (abs([model_f $base $unit $chosen $k $ppm] - 24e6)
                 - abs([model_f $base $unit $best $k $ppm] - 24e6)) / 24e6}
}

set wide   [trim::read_table [file join $cases trim_table_wide.csv]]
set narrow [trim::read_table [file join $cases trim_table_narrow.csv]]
set wide_model   {3.2e-12 0.222e-12}
set narrow_model {10.3e-12 0.03e-12}

# Pierce network as the arm sees it: C1 at XI, C2 at XO, Cp and rb across,
# transconductance gm - g from XI into XO. Rows {f re im} of Z = (vXI - vXO)/I.
proc pierce {g {start 23.99e6} {stop 24.02e6} {points 13}} {
    set c1 10e-12
    set c2 10e-12
    set cp 1.5e-12
    set rb 275e3
    set gm 1.6e-3
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start + ($stop - $start) * $i / ($points - 1.0)}]
        lappend rows [concat $f [pierce_z $f [expr {$gm - $g}] $c1 $c2 $cp $rb]]
    }
    return $rows
}

# I enters XI and leaves XO: [y1+yp, -yp; G-yp, y2+yp] v = [I, -I]
proc pierce_z {f gm c1 c2 cp rb} {
    set w [expr {2 * $settled::pi * $f}]
    set yp [list [expr {1.0 / $rb}] [expr {$w * $cp}]]
    set y11 [settled::add [list 0.0 [expr {$w * $c1}]] $yp]
    set y12 [settled::scale $yp -1.0]
    set y21 [settled::sub [list $gm 0.0] $yp]
    set y22 [settled::add [list 0.0 [expr {$w * $c2}]] $yp]
    set det [settled::sub [settled::mul $y11 $y22] [settled::mul $y12 $y21]]
    set v1 [settled::div [settled::add $y22 $y12] $det]
    set v2 [settled::scale [settled::div [settled::add $y21 $y11] $det] -1.0]
    settled::sub $v1 $v2
}

# ---- settled-gm rule --------------------------------------------------------

test settled-known {a network built to settle at a chosen point} -body {
    set fset 24.0003e6
    set gset 1.1e-3
    set b {-2.0e5 3.0e4}
    set c {150.0 -40.0}
    set arm [settled::arm $fset $settled::lm $settled::cm $settled::rm]
    set a0 [settled::sub [settled::scale [settled::mul $arm [settled::add {1.0 0.0} [settled::scale $c $gset]]] -1.0] \
                [settled::scale $b $gset]]
    set tables {}
    foreach g {0.0 0.6e-3 1.2e-3} {
        set rows {}
        foreach f {23.99e6 23.995e6 24.0e6 24.005e6 24.01e6} {
            set a [settled::add $a0 [list 0.0 [expr {7e-5 * ($f - $fset)}]]]
            set z [settled::div [settled::add $a [settled::scale $b $g]] \
                       [settled::add {1.0 0.0} [settled::scale $c $g]]]
            lappend rows [concat $f $z]
        }
        lappend tables $rows
    }
    lassign [settled::solve [settled::coefficients $tables {0.0 0.6e-3 1.2e-3}]] f g
    list [expr {abs($f - $fset) < 1e-3}] [format %.6e $g]
} -result {1 1.100000e-03}

test settled-pierce {the point found gives -Re(Z) = Rm and cancels the arm's reactance} -body {
    set tables [list [pierce 0.0] [pierce 0.6e-3] [pierce 1.2e-3]]
    lassign [settled::solve [settled::coefficients $tables {0.0 0.6e-3 1.2e-3}]] f g
    set z [pierce_z $f [expr {1.6e-3 - $g}] 10e-12 10e-12 1.5e-12 275e3]
    set arm [settled::arm $f $settled::lm $settled::cm $settled::rm]
    list [format %.4f [expr {-[lindex $z 0]}]] [expr {abs([lindex $z 1] + [lindex $arm 1]) < 1e-4}] \
        [expr {$g > 0 && $g < 1.6e-3}]
} -result {20.0000 1 1}

test settled-rm {a larger Rm settles at a larger gm, so less is cancelled} -body {
    set rows [settled::coefficients [list [pierce 0.0] [pierce 0.6e-3] [pierce 1.2e-3]] {0.0 0.6e-3 1.2e-3}]
    set g20 [lindex [settled::solve $rows $settled::lm $settled::cm 20.0] 1]
    set g40 [lindex [settled::solve $rows $settled::lm $settled::cm 40.0] 1]
    expr {$g40 < $g20}
} -result 1

test settled-offset {a crystal 30 ppm high moves the settled point up by 30 ppm} -body {
    set rows [settled::coefficients [list [pierce 0.0] [pierce 0.6e-3] [pierce 1.2e-3]] {0.0 0.6e-3 1.2e-3}]
    set f0 [lindex [settled::solve $rows] 0]
    set f30 [lindex [settled::solve $rows [settled::lm_offset 30.0]] 0]
    expr {abs(($f30 / $f0 - 1.0) * 1e6 - 30.0) < 0.2}
} -result 1

test settled-none {no settled point inside the sweep fails} -body {
    set tables [list [pierce 0.0 24.05e6 24.06e6] [pierce 0.6e-3 24.05e6 24.06e6] [pierce 1.2e-3 24.05e6 24.06e6]]
    settled::solve [settled::coefficients $tables {0.0 0.6e-3 1.2e-3}]
} -returnCodes error -match glob -result {no settled point*}

test settled-frequencies {tables of different frequencies fail} -body {
    settled::coefficients [list [pierce 0.0] [pierce 0.6e-3 23.98e6] [pierce 1.2e-3]] {0.0 0.6e-3 1.2e-3}
} -returnCodes error -match glob -result {*differ in frequency*}

test settled-gains {a repeated gain fails} -body {
    settled::coefficients [list [pierce 0.0] [pierce 0.6e-3] [pierce 0.6e-3]] {0.0 0.6e-3 0.6e-3}
} -returnCodes error -match glob -result {gains must be*}

test crystal-offset {offsets repeat for a seed, differ between seeds and stay within 30 ppm} -body {
    set offsets [lmap seed {1 2 3 4 5 6 7 8 9 10} {settled::crystal_offset $seed}]
    set inside [expr {[tcl::mathfunc::max {*}$offsets] <= 30 && [tcl::mathfunc::min {*}$offsets] >= -30}]
    list $inside [expr {[settled::crystal_offset 4] == [lindex $offsets 3]}] [llength [lsort -unique $offsets]] \
        [expr {[tcl::mathfunc::max {*}$offsets] > 10 && [tcl::mathfunc::min {*}$offsets] < -10}]
} -result {1 1 10 1}

test crystal-seed {an empty seed fails} -body {
    settled::crystal_offset ""
} -returnCodes error -match glob -result {not a seed*}

# Arm current as trapezoidal integration samples it: each step h turns the
# phase by 2 atan(w h / 2). Steps alternate between h and h / 2 when mixed.
proc trap_wave {f growth cycles {mixed 0}} {
    set w [expr {2 * $settled::pi * $f}]
    set h [expr {1.0 / ($f * 100)}]
    set t 0.0
    set phase 0.1
    set rows {}
    set n 0
    while {$t < $cycles / $f} {
        lappend rows [list $t [expr {1e-3 * exp($growth * $t) * sin($phase)}]]
        set step [expr {$mixed && $n % 3 == 0 ? $h / 2 : $h}]
        set t [expr {$t + $step}]
        set phase [expr {$phase + 2.0 * atan($w * $step / 2.0)}]
        incr n
    }
    return $rows
}

test tran-warp {the warp of fixed steps at T/100 is taken out} -body {
    lassign [settled::tran_frequency [trap_wave 24.0003e6 5000.0 60] 1 0.0 [expr {60 / 24.0003e6}]] f growth
    list [expr {abs($f / 24.0003e6 - 1) < 0.1e-6}] [expr {abs($growth / 5000.0 - 1) < 0.01}]
} -result {1 1}

test tran-mixed {steps of two sizes are each unwarped} -body {
    lassign [settled::tran_frequency [trap_wave 23.9995e6 -3000.0 60 1] 1 0.0 [expr {60 / 23.9995e6}]] f growth
    list [expr {abs($f / 23.9995e6 - 1) < 0.1e-6}] [expr {abs($growth / -3000.0 - 1) < 0.01}]
} -result {1 1}

test tran-short {a window of fewer than ten cycles fails} -body {
    settled::tran_frequency [trap_wave 24e6 0.0 20] 1 0.0 [expr {5 / 24e6}]
} -returnCodes error -match glob -result {fewer than 10 cycles*}

test tran-noise {a clean envelope has a small fit error, a rough one a larger} -body {
    set rows [trap_wave 24e6 2000.0 60]
    set t1 [expr {60 / 24e6}]
    set clean [lindex [settled::tran_frequency $rows 1 0.0 $t1] 2]
    set rough [lmap row $rows {
        lassign $row t i
        list $t [expr {$i * (1.0 + 0.01 * ((int($t * 24e6) % 2) ? 1 : -1))}]
    }]
    set noisy [lindex [settled::tran_frequency $rough 1 0.0 $t1] 2]
    list [expr {$clean < 1.0}] [expr {$noisy > 100.0}]
} -result {1 1}

test zero-growth {the frequency at zero growth, runs in either order} -body {
    list [settled::zero_growth {24000100.0 300.0 1.0} {24000000.0 -100.0 1.0}] \
        [settled::zero_growth {24000000.0 -100.0 1.0} {24000100.0 300.0 1.0}]
} -result {24000025.0 24000025.0}

test zero-growth-same-side {two growing runs fail} -body {
    settled::zero_growth {24000100.0 300.0 1.0} {24000000.0 100.0 1.0}
} -returnCodes error -match glob -result {*do not bracket*}

test zero-growth-decaying {two decaying runs fail} -body {
    settled::zero_growth {24000100.0 -300.0 1.0} {24000000.0 -100.0 1.0}
} -returnCodes error -match glob -result {*do not bracket*}

test zero-growth-flat {growth rates within their noise of each other fail} -body {
    settled::zero_growth {24000100.0 0.8 1.0} {24000000.0 -0.6 1.0}
} -returnCodes error -match glob -result {*flat within their noise*}

test zero-growth-garbled {a run without its noise fails} -body {
    settled::zero_growth {24000100.0 300.0} {24000000.0 -100.0 1.0}
} -returnCodes error -match glob -result {expected a point*}

# ---- every code -----------------------------------------------------------

# Coefficient rows of the Pierce network with c at both nodes.
proc pierce_code {c} {
    set tables {}
    foreach g {0.0 0.6e-3 1.2e-3} {
        set rows {}
        for {set i 0} {$i < 13} {incr i} {
            set f [expr {23.99e6 + 2.5e3 * $i}]
            lappend rows [concat $f [pierce_z $f [expr {1.6e-3 - $g}] $c $c 1.5e-12 275e3]]
        }
        lappend tables $rows
    }
    settled::coefficients $tables {0.0 0.6e-3 1.2e-3}
}

test codes-order {every code gets its own settled point, in code order} -body {
    set coefficients [dict create 1 [pierce_code 12e-12] 0 [pierce_code 10e-12] 2 [pierce_code 14e-12]]
    set points [settled::code_points $coefficients]
    set expected [lmap code {0 1 2} {settled::solve [dict get $coefficients $code]}]
    list [llength $points] [expr {$points eq $expected}] \
        [expr {[lindex $points 0 0] > [lindex $points 1 0] && [lindex $points 1 0] > [lindex $points 2 0]}]
} -result {3 1 1}

test codes-crystal {a crystal 30 ppm high moves every code up by 30 ppm} -body {
    set coefficients [dict create 0 [pierce_code 10e-12] 1 [pierce_code 14e-12]]
    set nominal [settled::code_points $coefficients]
    set high [settled::code_points $coefficients [settled::lm_offset 30.0]]
    lmap a $nominal b $high {expr {abs(([lindex $b 0] / [lindex $a 0] - 1.0) * 1e6 - 30.0) < 0.2}}
} -result {1 1}

test codes-missing {a gap in the codes fails} -body {
    settled::code_points [dict create 0 [pierce_code 10e-12] 2 [pierce_code 14e-12]]
} -returnCodes error -match glob -result {no coefficient rows for code 1}

test dc-known {the impedance at g = 0 of 8 pF and -500 ohm resonates as the arm with 8 pF} -body {
    set rows {}
    for {set i 0} {$i < 13} {incr i} {
        set f [expr {23.99e6 + 2.5e3 * $i}]
        lappend rows [list $f [list -500.0 [expr {-1.0 / (2 * $settled::pi * $f * 8e-12)}]] {0.0 0.0} {0.0 0.0}]
    }
    set cs [expr {$settled::cm * 8e-12 / ($settled::cm + 8e-12)}]
    set expected [expr {1.0 / (2 * $settled::pi * sqrt($settled::lm * $cs))}]
    lassign [settled::dc_point $rows] f rn
    list [expr {abs($f / $expected - 1.0) < 0.01e-6}] [format %.3f $rn]
} -result {1 500.000}

test dc-above-settled {the whole gm reads the Pierce network a few ppm above its settled point} -body {
    set rows [pierce_code 10e-12]
    lassign [settled::dc_point $rows] fdc rn
    set fset [lindex [settled::solve $rows] 0]
    set shift [expr {($fdc / $fset - 1.0) * 1e6}]
    list [expr {$shift > 1.0 && $shift < 50.0}] [expr {$rn > $settled::rm}]
} -result {1 1}

test dc-garbled {a row without its coefficients fails} -body {
    settled::dc_point {{23.99e6 {-500.0 -800.0}} {24.0e6 {-500.0 -790.0}}}
} -returnCodes error -match glob -result {expected coefficient rows*}

# ---- trim procedure -------------------------------------------------------

test trim-nominal {the table's own nominal frequency returns the code nearest 24 MHz} -body {
    list [trim::code $wide [lindex [dict get $wide freqs] 36]] [trim::code $narrow [lindex [dict get $narrow freqs] 31]]
} -result {36 31}

test trim-crystal {crystals 20 ppm low and high on typical caps} -body {
    lassign $wide_model base unit
    list [trim::code $wide [model_f $base $unit 36 1.0 -20.0]] [model_best $base $unit 1.0 -20.0] \
        [trim::code $wide [model_f $base $unit 36 1.0 20.0]] [model_best $base $unit 1.0 20.0]
} -result {32 32 40 40}

test trim-caps {caps 10% off with crystals at +-30 ppm stay within 1 ppm of the best code} -body {
    lassign $wide_model base unit
    set worst 0.0
    foreach k {0.9 1.0 1.1} {
        foreach ppm {-30.0 -15.0 0.0 15.0 30.0} {
            set chosen [trim::code $wide [model_f $base $unit 36 $k $ppm]]
            set worst [expr {max($worst, [model_excess $base $unit $k $ppm $chosen])}]
        }
    }
    expr {$worst < 1.0}
} -result 1

test trim-slope {caps 10% low: the scaled slope finds the best code where a plain shift misses by a code} -body {
    lassign $wide_model base unit
    set result {}
    foreach ppm {7.0 24.0 28.0} {
        set f [model_f $base $unit 36 0.9 $ppm]
        set trim::cap_spread 0.0
        set plain [trim::code $wide $f]
        set trim::cap_spread 0.10
        lappend result [trim::code $wide $f] $plain [model_best $base $unit 0.9 $ppm]
    }
    return $result
} -cleanup {
    set trim::cap_spread 0.10
} -result {43 44 43 47 48 47 48 49 48}

test trim-scale {a measurement 40 ppm high puts the load at the low end of its spread} -body {
    lassign [trim::estimate $wide [expr {[lindex [dict get $wide freqs] 36] * (1 + 40e-6)}]] k offset
    list [expr {$k < 1.0}] [expr {$offset > 0 && $offset <= 30e-6 + 1e-12}]
} -result {1 1}

test trim-ends {codes 0 and 63 with the plain offset rule} -setup {
    set trim::cap_spread 0.0
} -body {
    lassign $narrow_model base unit
    list [trim::code $narrow [model_f $base $unit 31 1.0 -22.2]] [trim::code $narrow [model_f $base $unit 31 1.0 -22.6]] \
        [trim::code $narrow [model_f $base $unit 31 1.0 20.7]]
} -cleanup {
    set trim::cap_spread 0.10
} -result {0 0 63}

test trim-outside-low {a crystal too low for code 0 fails} -body {
    lassign $narrow_model base unit
    trim::code $narrow [model_f $base $unit 31 1.0 -60.0]
} -returnCodes error -match glob -result {*outside the trim range}

test trim-outside-high {a crystal too high for code 63 fails} -setup {
    set trim::cap_spread 0.0
} -body {
    lassign $narrow_model base unit
    trim::code $narrow [model_f $base $unit 31 1.0 22.0]
} -cleanup {
    set trim::cap_spread 0.10
} -returnCodes error -match glob -result {*outside the trim range}

test trim-not-frequency {a word in place of the frequency fails} -body {
    trim::code $wide 24.0MHz
} -returnCodes error -match glob -result {not a frequency*}

test table-garbled {a word among the codes fails} -body {
    trim::read_table [file join $cases trim_table_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}

test table-short {a table missing codes fails} -body {
    trim::read_table [file join $cases trim_table_short.csv]
} -returnCodes error -match glob -result {*codes, not 64}

test table-ppm {a ppm column that disagrees with the frequency fails} -body {
    trim::read_table [file join $cases trim_table_ppm.csv]
} -returnCodes error -match glob -result {*does not match*}

test table-large {the large-signal anchors are read in order} -body {
    set table [trim::read_table [file join $cases trim_table_large.csv]]
    list [trim::large_anchors $table] [expr {[dict get $table freqs] eq [dict get $wide freqs]}]
} -result {{0 6.9e-13 10 6.6e-13 60 1.5e-13} 1}

test table-partial {an anchor without its load fails} -body {
    trim::read_table [file join $cases trim_table_partial.csv]
} -returnCodes error -match glob -result {*come as a pair}

test table-no-anchors {a table without anchors has no large-signal load} -body {
    trim::large_anchors $wide
} -returnCodes error -match glob -result {*fewer than two*}

test table-missing {a missing table fails} -body {
    trim::read_table [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {no trim table*}

cleanupTests
