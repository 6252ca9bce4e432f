# ---------------------------------------------------------------------------
# xtal.test.tcl  --  tests of the crystal figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts xtal.tcl]
set cases [file join [file dirname [info script]] cases]

# Z of a resistance r in series with a capacitance c, swept over span
proc rc_sweep {r c {start 23.99e6} {stop 24.02e6} {points 301}} {
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$start + ($stop - $start) * $i / ($points - 1.0)}]
        lappend rows [list $f $r [expr {-1.0 / (2 * $xtal::pi * $f * $c)}]]
    }
    return $rows
}

# series resonance of the arm with c: f = 1 / (2 pi sqrt(Lm Cm c / (Cm + c)))
proc expected_f {c} {
    set cs [expr {$xtal::cm * $c / ($xtal::cm + $c)}]
    return [expr {1.0 / (2 * $xtal::pi * sqrt($xtal::lm * $cs))}]
}

# ---- resonance ------------------------------------------------------------

test resonance-known {8 pF load and -500 ohm} -body {
    lassign [xtal::arm_resonance [rc_sweep -500.0 8e-12]] f rn
    list [expr {abs($f / [expected_f 8e-12] - 1.0) < 0.05e-6}] [format %.3f $rn]
} -result {1 500.000}

test resonance-two-loads {4 pF resonates above 8 pF by the pulling formula} -body {
    set f4 [lindex [xtal::arm_resonance [rc_sweep -100.0 4e-12]] 0]
    set f8 [lindex [xtal::arm_resonance [rc_sweep -100.0 8e-12]] 0]
    expr {abs(($f4 - $f8) - ([expected_f 4e-12] - [expected_f 8e-12])) < 1.0}
} -result 1

test resonance-sign {a positive resistance gives a negative figure} -body {
    format %.3f [lindex [xtal::arm_resonance [rc_sweep 300.0 8e-12]] 1]
} -result -300.000

test resonance-none {no crossing inside the sweep fails} -body {
    xtal::arm_resonance [rc_sweep -500.0 8e-12 24.05e6 24.06e6]
} -returnCodes error -match glob -result {no resonance*}

# ---- tables ---------------------------------------------------------------

test table-missing {a missing table fails} -body {
    xtal::read_table [file join $cases no_such_table] 3
} -returnCodes error -match glob -result {no table*}

test table-garbled {a word among the numbers fails} -body {
    xtal::read_table [file join $cases z_garbled.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-columns {a row of the wrong width fails} -body {
    xtal::read_table [file join $cases z_two_columns.txt] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

# ---- trim figures ---------------------------------------------------------

# frequencies of 64 codes falling by the given ppm steps from code 0
proc code_freqs {steps {top 24.002e6}} {
    set f $top
    set freqs [list $f]
    foreach step $steps {
        set f [expr {$f * (1.0 - $step * 1e-6)}]
        lappend freqs $f
    }
    return $freqs
}

proc uniform_steps {step} { lrepeat 63 $step }

test trim-uniform {5 ppm steps: window, nominal code and range} -body {
    set freqs [code_freqs [uniform_steps 5.0]]
    set figures [xtal::trim_figures $freqs 24.0e6]
    list [dict get $figures nom] [format %.1f [dict get $figures step_max_ppm]] \
        [dict get $figures reversals] [expr {abs([dict get $figures minus_ppm] - 46 * 5.0) < 1.0}]
} -result {17 5.0 0 1}

test trim-largest-high {largest step at the upper edge of the window} -body {
    set steps [uniform_steps 5.0]
    lset steps 7 6.5
    lset steps 24 5.5
    format %.2f [dict get [xtal::trim_figures [code_freqs $steps] 24.0e6] step_max_ppm]
} -result 6.50

test trim-largest-low {largest step at the lower edge, the other order} -body {
    set steps [uniform_steps 5.0]
    lset steps 24 6.5
    lset steps 7 5.5
    format %.2f [dict get [xtal::trim_figures [code_freqs $steps] 24.0e6] step_max_ppm]
} -result 6.50

test trim-outside {a large step outside the window is not counted} -body {
    set steps [uniform_steps 5.0]
    lset steps 60 20.0
    format %.2f [dict get [xtal::trim_figures [code_freqs $steps] 24.0e6] step_max_ppm]
} -result 5.00

test trim-reversal {a step that raises the frequency is a reversal} -body {
    set steps [uniform_steps 5.0]
    lset steps 18 -1.0
    dict get [xtal::trim_figures [code_freqs $steps] 24.0e6] reversals
} -result 1

test trim-empty {no frequencies fails} -body {
    xtal::trim_figures {} 24.0e6
} -returnCodes error -match glob -result {*every code*}

# ---- phase noise ----------------------------------------------------------

test noise-resonator {series noise alone: 1 nV in 7.277 kohm at 1 mA peak} -body {
    format %.2f [xtal::phase_noise 1e-9 1e-3 1e-15 1.0 100e3]
} -result -197.24

test noise-current {twice the motional current is 6 dB lower} -body {
    set one [xtal::phase_noise 1e-9 1e-3 1e-15 1.0 100e3]
    set two [xtal::phase_noise 1e-9 2e-3 1e-15 1.0 100e3]
    format %.2f [expr {$one - $two}]
} -result 6.02

test noise-floor {node noise alone: 1 nV on 0.3 V} -body {
    format %.2f [xtal::phase_noise 1e-15 1e-3 1e-9 0.3 100e3]
} -result -169.54

test noise-floor-sum {3 nV and 4 nV on 0.3 V add in power, as 5 nV} -body {
    format %.2f [xtal::phase_noise 1e-15 1e-3 {3e-9 4e-9} 0.3 100e3]
} -result -155.56

test noise-floor-order {the floor densities may come in either order} -body {
    expr {[xtal::phase_noise 1e-15 1e-3 {4e-9 3e-9} 0.3 100e3]
          == [xtal::phase_noise 1e-15 1e-3 {3e-9 4e-9} 0.3 100e3]}
} -result 1

test noise-floor-zero {a zero density in the floor fails} -body {
    xtal::phase_noise 1e-9 1e-3 {2e-9 0} 0.3 100e3
} -returnCodes error -match glob -result {*positive*}

test noise-floor-empty {an empty floor fails} -body {
    xtal::phase_noise 1e-9 1e-3 {} 0.3 100e3
} -returnCodes error -match glob -result {*floor*}

test noise-zero {a zero input fails} -body {
    xtal::phase_noise 0 1e-3 1e-9 0.3 100e3
} -returnCodes error -match glob -result {*positive*}

cleanupTests
