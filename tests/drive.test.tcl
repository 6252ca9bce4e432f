# ---------------------------------------------------------------------------
# drive.test.tcl  --  tests of the describing-function measurement
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts settled_gm.tcl]

# ---- helpers --------------------------------------------------------------

# Rows {t v1 v2} at steps a cycle: v1 = a1 cos(w t + p1) + d1 and
# v2 = a2 cos(w t + p2).
proc wave_rows {f cycles a1 p1 d1 a2 p2 {steps 100}} {
    set w [expr {2 * $settled::pi * $f}]
    set h [expr {1.0 / ($f * $steps)}]
    set rows {}
    for {set n 0} {$n <= $cycles * $steps} {incr n} {
        set t [expr {$n * $h}]
        lappend rows [list $t [expr {$a1 * cos($w * $t + $p1) + $d1}] [expr {$a2 * cos($w * $t + $p2)}]]
    }
    return $rows
}

# phasor as {magnitude phase}
proc polar {z} {
    lassign $z re im
    list [format %.4f [expr {hypot($re, $im)}]] [format %.4f [expr {atan2($im, $re)}]]
}

# ---- fundamental ----------------------------------------------------------

test fundamental-known {amplitude and phase of a cosine on a DC level} -body {
    set rows [wave_rows 24e6 30 0.6 0.4 0.5 0.1 0.0 400]
    polar [settled::fundamental $rows 1 24e6 [expr {30 / 24e6}] 20]
} -result {0.6000 0.4000}

test fundamental-sine {a sine lags the cosine by a quarter cycle} -body {
    set rows [wave_rows 24e6 30 0.6 [expr {-$settled::pi / 2}] 0.0 0.0 0.0 400]
    polar [settled::fundamental $rows 1 24e6 [expr {30 / 24e6}] 20]
} -result [list 0.6000 [format %.4f [expr {-$settled::pi / 2}]]]

test fundamental-harmonic {a second harmonic of twice the amplitude is rejected} -body {
    set rows {}
    foreach row [wave_rows 24e6 12 0.3 0.0 0.0 0.6 0.0 400] {
        lassign $row t v1
        set v2 [expr {0.6 * cos(4 * $settled::pi * 24e6 * $t)}]
        lappend rows [list $t [expr {$v1 + $v2}]]
    }
    lassign [settled::fundamental $rows 1 24e6 [expr {12 / 24e6}] 10] re im
    list [format %.4f $re] [expr {abs($im) < 1e-4}]
} -result {0.3000 1}

test fundamental-uneven {steps of two sizes and a window that ends between samples} -body {
    set w [expr {2 * $settled::pi * 24e6}]
    set rows {}
    set t 0.0
    for {set n 0} {$t < 25 / 24e6} {incr n} {
        lappend rows [list $t [expr {0.8 * cos($w * $t)}]]
        set t [expr {$t + ($n % 3 == 0 ? 0.5 : 1.0) / (24e6 * 200)}]
    }
    lassign [settled::fundamental $rows 1 24e6 [expr {24.37 / 24e6}] 20] re im
    list [expr {abs($re - 0.8) < 1e-4}] [expr {abs($im) < 1e-4}]
} -result {1 1}

test fundamental-short {rows that do not reach back over the window fail} -body {
    settled::fundamental [wave_rows 24e6 5 1.0 0.0 0.0 0.0 0.0] 1 24e6 [expr {5 / 24e6}] 10
} -returnCodes error -match glob -result {the rows cover*}

test fundamental-sparse {fewer than 16 points a cycle fail} -body {
    settled::fundamental [wave_rows 24e6 20 1.0 0.0 0.0 0.0 0.0 10] 1 24e6 [expr {20 / 24e6}] 10
} -returnCodes error -match glob -result {fewer than 16 points*}

test fundamental-garbled {a word among the samples fails} -body {
    set rows [wave_rows 24e6 20 1.0 0.0 0.0 0.0 0.0]
    lset rows 1500 1 overflow
    settled::fundamental $rows 1 24e6 [expr {20 / 24e6}] 10
} -returnCodes error -match glob -result {not a number*}

# ---- impedance ------------------------------------------------------------

# 1 mA into XI: XI swings 0.5 V behind the current by 60 degrees, XO 0.2 V in
# phase, so Z = 0.5 exp(-j pi/3) / 1e-3 - 0.2 / 1e-3.
test impedance-known {a resistive and a capacitive part, with their signs} -body {
    set p [expr {-$settled::pi / 3}]
    set rows [wave_rows 24e6 30 0.5 $p 0.4 0.2 0.0]
    lassign [settled::drive_impedance $rows 24e6 1e-3 [expr {30 / 24e6}] 20] re im
    list [format %.2f $re] [format %.2f $im]
} -result [list [format %.2f [expr {500 * cos(-$settled::pi / 3) - 200}]] \
               [format %.2f [expr {500 * sin(-$settled::pi / 3)}]]]

test impedance-amplitude {twice the drive halves the impedance} -body {
    set rows [wave_rows 24e6 30 0.5 0.0 0.0 0.0 0.0]
    set z1 [settled::drive_impedance $rows 24e6 1e-3 [expr {30 / 24e6}] 20]
    set z2 [settled::drive_impedance $rows 24e6 2e-3 [expr {30 / 24e6}] 20]
    list [format %.3f [lindex $z1 0]] [format %.3f [lindex $z2 0]]
} -result {500.000 250.000}

# ---- settled drive --------------------------------------------------------

test drive-known {-Re(Z) = Rm between two points, given in either order} -body {
    set p0 {1.0e-3 -30.0 -700.0}
    set p1 {1.4e-3 -10.0 -690.0}
    set a [settled::settled_drive [list $p0 $p1]]
    set b [settled::settled_drive [list $p1 $p0]]
    list [format "%.4e %.3f" {*}$a] [format "%.4e %.3f" {*}$b]
} -result {{1.2000e-03 -695.000} {1.2000e-03 -695.000}}

test drive-pair {of three points the bracketing pair is used} -body {
    format "%.4e %.3f" {*}[settled::settled_drive {{1.6e-3 -5.0 -680.0} {0.8e-3 -40.0 -710.0} {1.2e-3 -25.0 -700.0}}]
} -result {1.3000e-03 -695.000}

test drive-unbracketed {two points on one side fail} -body {
    settled::settled_drive {{1.0e-3 -30.0 -700.0} {1.2e-3 -25.0 -695.0}}
} -returnCodes error -match glob -result {*do not bracket*}

test drive-secant {the secant lands on -Re(Z) = Rm of a straight line} -body {
    format %.4e [settled::next_drive {1.0e-3 -30.0 -700.0} {1.2e-3 -25.0 -695.0}]
} -result 1.4000e-03

test drive-nearest {the secant takes the two points nearest -Re(Z) = Rm, in any order} -body {
    set points {{0.6e-3 -60.0 -720.0} {1.0e-3 -30.0 -700.0} {1.2e-3 -25.0 -695.0}}
    list [format %.4e [settled::next_amplitude $points]] [format %.4e [settled::next_amplitude [lreverse $points]]]
} -result {1.4000e-03 1.4000e-03}

test drive-above {points beyond the settled amplitude step back down} -body {
    format %.4e [settled::next_amplitude {{1.6e-3 -12.0 -680.0} {1.4e-3 -16.0 -690.0}}]
} -result 1.2000e-03

test drive-flat {a flat -Re(Z) fails} -body {
    settled::next_drive {1.0e-3 -30.0 -700.0} {1.2e-3 -30.0 -695.0}
} -returnCodes error -match glob -result {*does not change*}

# ---- frequency ------------------------------------------------------------

test arm-pulling {a capacitive reactance gives the series resonance with that capacitance} -body {
    set c 10e-12
    set f0 24.0e6
    set x [expr {-1.0 / (2 * $settled::pi * $f0 * $c)}]
    set cs [expr {$settled::cm * $c / ($settled::cm + $c)}]
    set expected [expr {1.0 / (2 * $settled::pi * sqrt($settled::lm * $cs))}]
    expr {abs([settled::arm_frequency $x $f0] / $expected - 1) < 1e-9}
} -result 1

test arm-sign {more capacitive reactance is a higher frequency} -body {
    expr {[settled::arm_frequency -700.0 24e6] - [settled::arm_frequency -600.0 24e6] > 0}
} -result 1

test unwarp-known {100 steps a cycle stand for 329 ppm higher} -body {
    format %.0f [expr {1e6 * ([settled::unwarp 24e6 [expr {1 / 24e8}]] / 24e6 - 1)}]
} -result 329

# ---- large-signal load ----------------------------------------------------

# series resonance of the arm with a load c
proc pulled {c} {
    set cs [expr {$settled::cm * $c / ($settled::cm + $c)}]
    expr {1.0 / (2 * $settled::pi * sqrt($settled::lm * $cs))}
}

test load-known {the load of a pulled frequency} -body {
    format %.4f [expr {1e12 * [settled::arm_load [pulled 8e-12]]}]
} -result 8.0000

test load-below {a frequency at the series resonance fails} -body {
    settled::arm_load 23.99e6
} -returnCodes error -match glob -result {*below the series resonance}

test load-added {1 pF more moves the frequency to that of the larger load} -body {
    set f [settled::large_frequency [pulled 8e-12] 1e-12]
    list [expr {abs($f - [pulled 9e-12]) < 1e-3}] [expr {abs([settled::large_frequency [pulled 8e-12] 0.0] - [pulled 8e-12]) < 1e-3}]
} -result {1 1}

test load-line {straight lines between anchors given in any order, and beyond the ends} -body {
    set a {0 0.69e-12 10 0.66e-12 60 0.16e-12}
    set b {60 0.16e-12 0 0.69e-12 10 0.66e-12}
    lmap code {5 41 63 -10} {
        list [format %.3f [expr {1e12 * [settled::added_load $a $code]}]] \
            [format %.3f [expr {1e12 * [settled::added_load $b $code]}]]
    }
} -result {{0.675 0.675} {0.350 0.350} {0.130 0.130} {0.720 0.720}}

test load-two {two anchors make one line} -body {
    format %.3f [expr {1e12 * [settled::added_load {10 0.7e-12 60 0.2e-12} 41]}]
} -result 0.390

test load-one-code {two anchors at one code fail} -body {
    settled::added_load {10 0.7e-12 60 0.3e-12 10 0.2e-12} 41
} -returnCodes error -match glob -result {two anchors at code 10}

test load-one-anchor {one anchor fails} -body {
    settled::added_load {10 0.7e-12} 41
} -returnCodes error -match glob -result {need two or more anchors*}

cleanupTests

# ---- drives from a swing ----------------------------------------------------

test level-drive-known {2 w CL V1 at a load of 8 pF and 250 mV} -body {
    # the frequency at which the arm sees exactly 8 pF
    set f [expr {1.0 / (2 * $xtal::pi * sqrt($xtal::lm / (1.0 / $xtal::cm + 1.0 / 8e-12)))}]
    set expected [expr {2 * 2 * $xtal::pi * $f * 8e-12 * 0.25}]
    list [format %.4e [settled::level_drive $f 0.25]] [format %.4e $expected]
} -result {6.0323e-04 6.0323e-04}

test level-drive-bad {a zero swing fails} -body {
    settled::level_drive 24e6 0
} -returnCodes error -match glob -result {not an amplitude*}

test bracket-pair {the pair that brackets -Re(Z) = Rm, given in any order} -body {
    settled::bracket {{1.2e-3 -25.0 -700.0} {0.8e-3 -40.0 -710.0} {1.6e-3 -5.0 -680.0}}
} -result {{1.2e-3 -25.0 -700.0} {1.6e-3 -5.0 -680.0}}
