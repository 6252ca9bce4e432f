# ---------------------------------------------------------------------------
# model.test.tcl  --  tests of the model's figures and parameter file
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts model_params.tcl]
set cases [file join [file dirname [info script]] cases]

# rows {t x}: dc plus a 24 MHz cosine of amplitude a exp(t / tau) and phase
# phi, points a cycle
proc cosine_rows {dc a tau phi cycles {points 100}} {
    set w [expr {2 * $model::pi * 24e6}]
    set rows {}
    for {set i 0} {$i <= $cycles * $points} {incr i} {
        set t [expr {$i / (24e6 * $points)}]
        set envelope [expr {$tau eq "" ? $a : $a * exp($t / $tau)}]
        lappend rows [list $t [expr {$dc + $envelope * cos($w * $t + $phi)}]]
    }
    return $rows
}

proc close_to {x y tolerance} {
    expr {abs($x - $y) <= $tolerance * abs($y)}
}

# ---- envelope fit ---------------------------------------------------------

test envelope-growth {a 20 us growth around 0.4 V} -body {
    lassign [model::envelope_tau [cosine_rows 0.4 0.005 20e-6 0.3 200] 1] tau growth count
    list [close_to $tau 20e-6 0.005] [expr {$count >= 195}]
} -result {1 1}

test envelope-decay {a 15 us decay gives a negative time constant} -body {
    lassign [model::envelope_tau [cosine_rows 0.2 0.3 -15e-6 1.1 200] 1] tau
    close_to $tau -15e-6 0.005
} -result 1

test envelope-skip {skipped cycles leave the fit on the rest} -body {
    lassign [model::envelope_tau [cosine_rows 0.4 0.005 20e-6 0.3 100] 1 30] tau growth count
    list [close_to $tau 20e-6 0.005] [expr {$count < 70}]
} -result {1 1}

test envelope-short {five cycles are too few} -body {
    model::envelope_tau [cosine_rows 0.4 0.005 20e-6 0.3 5] 1
} -returnCodes error -match glob -result {fewer than 10 cycles*}

test envelope-garbled {a value that is not a number fails} -body {
    set rows [cosine_rows 0.4 0.005 20e-6 0.3 50]
    lset rows 77 1 nan?
    model::envelope_tau $rows 1
} -returnCodes error -match glob -result {not a number*}

test envelope-column {a missing column fails} -body {
    model::envelope_tau [cosine_rows 0.4 0.005 20e-6 0.3 50] 2
} -returnCodes error -match glob -result {row without column 2*}

# ---- phasors --------------------------------------------------------------

test phasor-known {50 mV at 0.7 rad under a 0.3 V DC} -body {
    set rows [cosine_rows 0.3 0.05 "" 0.7 12 97]
    lassign [model::fundamental $rows 1 24e6 [expr {1 / 24e6}] [expr {11 / 24e6}]] re im
    list [close_to [expr {hypot($re, $im)}] 0.05 1e-4] [close_to [expr {atan2($im, $re)}] 0.7 1e-4]
} -result {1 1}

test phasor-span {a span beyond the wave fails} -body {
    model::fundamental [cosine_rows 0.3 0.05 "" 0.7 5] 1 24e6 0 [expr {8 / 24e6}]
} -returnCodes error -match glob -result {the wave does not span*}

# ---- compression ----------------------------------------------------------

test compression-known {dgm and dgd come back from a made-up excess} -body {
    set v1 {0.12 0.0}
    set v2 {-0.12 0.07}
    set y21 {1.8e-3 -3e-6}
    set y22 {2e-5 1e-4}
    set current [settled::add [settled::add [settled::mul $y21 $v1] [settled::mul $y22 $v2]] \
                     [settled::add [settled::scale $v1 -5.4e-4] [settled::scale $v2 3e-5]]]
    lassign [model::solve_compression $v1 $v2 $current $y21 $y22] dgm dgd
    list [close_to $dgm -5.4e-4 1e-9] [close_to $dgd 3e-5 1e-9]
} -result {1 1}

test compression-rotated {a phase on V1 changes nothing} -body {
    set unit [list [expr {cos(0.9)}] [expr {sin(0.9)}]]
    set v1 [settled::mul {0.12 0.0} $unit]
    set v2 [settled::mul {-0.12 0.07} $unit]
    set y21 {1.8e-3 -3e-6}
    set y22 {2e-5 1e-4}
    set current [settled::add [settled::add [settled::mul $y21 $v1] [settled::mul $y22 $v2]] \
                     [settled::add [settled::scale $v1 -5.4e-4] [settled::scale $v2 3e-5]]]
    lassign [model::solve_compression $v1 $v2 $current $y21 $y22] dgm dgd
    list [close_to $dgm -5.4e-4 1e-9] [close_to $dgd 3e-5 1e-9]
} -result {1 1}

test compression-in-phase {XO in phase with XI cannot be solved} -body {
    model::solve_compression {0.1 0} {-0.1 0.001} {2e-4 0} {1.8e-3 0} {2e-5 0}
} -returnCodes error -match glob -result {XO is nearly in phase*}

# ---- tables ---------------------------------------------------------------

test crossing-falling {RN falls through Rm between two points} -body {
    model::crossing {0 0.1 0.2 0.3} {190 130 60 10} 20
} -result 0.28

test crossing-never {a table that stays above the level fails} -body {
    model::crossing {0 0.1 0.2} {190 130 60} 20
} -returnCodes error -match glob -result {the table never falls*}

test interpolate-held {beyond the ends the table holds} -body {
    list [model::interpolate {0 1 2} {5 7 11} 1.5] [model::interpolate {0 1 2} {5 7 11} 3] \
        [model::interpolate {0 1 2} {5 7 11} -1]
} -result {9.0 11 5}

test resonance-arm {an R-C network meets the arm where its reactance cancels} -body {
    # Z = -600 ohm in series with 5 pF; XI carries twice the arm current
    set rows {}
    foreach f {23.99e6 24.00e6 24.01e6 24.02e6} {
        set x [expr {-1.0 / (2 * $model::pi * $f * 5e-12)}]
        lappend rows [list $f -600.0 $x $f 2.0 0.0 $f [expr {2.0 + 600.0}] [expr {-$x}]]
    }
    set found [model::resonance $rows]
    set expected [expr {1.0 / (2 * $model::pi * sqrt($model::lm * 7.6e-15 * 5e-12 / (7.6e-15 + 5e-12)))}]
    list [close_to [dict get $found f] $expected 1e-6] [format %.1f [dict get $found rn]] \
        [format %.1f [dict get $found gain]]
} -result {1 600.0 2.0}

# ---- regulated point ------------------------------------------------------

test crossing-slope {the slope of the segment that falls through Rm} -body {
    format %.1f [model::crossing_slope {0.20 0.24 0.26 0.28} {300 140 10 -5}]
} -result -6500.0

test crossing-slope-never {a curve that stays above Rm fails} -body {
    model::crossing_slope {0.20 0.24} {300 140}
} -returnCodes error -match glob -result {*never falls through Rm*}

test bracketed {Rm interpolated between the nearest pair on either side} -body {
    set runs [list {amplitude 0.262 rn -7.7} {amplitude 0.2515 rn 60.0} {amplitude 0.240 rn 180.0}]
    format %.4f [model::bracketed $runs]
} -result 0.2577

test bracketed-order {the runs may come in any order} -body {
    set runs [list {amplitude 0.240 rn 180.0} {amplitude 0.262 rn -7.7} {amplitude 0.2515 rn 60.0}]
    format %.4f [model::bracketed $runs]
} -result 0.2577

test bracketed-none {runs all above A_reg fail} -body {
    model::bracketed [list {amplitude 0.262 rn -7.7} {amplitude 0.272 rn -8.1}]
} -returnCodes error -match glob -result {no two runs bracket Rm}

test bracketing-runs {the nearest pair across Rm, lower amplitude first} -body {
    set runs [list {amplitude 0.262 rn -7.7} {amplitude 0.240 rn 180.0} {amplitude 0.2515 rn 60.0}]
    lmap run [model::bracketing_runs $runs] {dict get $run amplitude}
} -result {0.2515 0.262}

test unwrap-turns {a turn through pi is taken the short way, either way} -body {
    set up [model::unwrap {3.0 -3.1 -2.9}]
    set down [model::unwrap {-3.0 3.1 2.9}]
    list [lmap a $up {format %.3f $a}] [lmap a $down {format %.3f $a}]
} -result {{3.000 3.183 3.383} {-3.000 -3.183 -3.383}}

test unwrap-garbled {an angle that is not a number fails} -body {
    model::unwrap {0.1 x 0.3}
} -returnCodes error -match glob -result {not an angle*}

test steady-nodes {nodes interpolated between two levels} -body {
    set levels [list {amplitude 0.2 pc 0.34 vpk 0.30 vrf 0.343 vo1 0.30 vo2 0.10 dc 0.33} \
                     {amplitude 0.3 pc 0.74 vpk 0.36 vrf 0.343 vo1 0.30 vo2 0.44 dc 0.25}]
    set nodes [model::steady_nodes $levels 0.25]
    lmap key {pc vpk vrf vo2 dc} {format %.3f [dict get $nodes $key]}
} -result {0.540 0.330 0.343 0.270 0.290}

test steady-nodes-missing {a level without PC fails} -body {
    model::steady_nodes [list {amplitude 0.2 vpk 0.3} {amplitude 0.3 vpk 0.36}] 0.25
} -returnCodes error -match glob -result {*not known in dictionary*}

test window-mean {the mean of the points inside the window} -body {
    model::window_mean {{0 1.0} {1 2.0} {2 4.0} {3 8.0}} 1 1 2
} -result 3.0

test window-mean-empty {a window past the rows fails} -body {
    model::window_mean {{0 1.0} {1 2.0}} 1 5 6
} -returnCodes error -match glob -result {no points*}

test drive-rows {the zero level, a short level and a held one} -body {
    set period [expr {1 / 24e6}]
    lassign [model::drive_rows [list {0.1 {-1 0}} {0.2 {-1 0.5} 200 40}] $period] rows windows
    list [lmap row $rows {format %.0f [expr {[lindex $row 0] / $period}]}] \
        [lmap window $windows {lmap t $window {format %.0f [expr {$t / $period}]}}] \
        [lrange [lindex $rows end] 1 end]
} -result {{0 30 32 72 74 314} {{20 30} {62 72} {274 314}} {0.2 -0.2 -0.1}}


# ---- squarer --------------------------------------------------------------

# XO a cosine around 0.45 V; CLK a square that rises 3 ns after each falling
# crossing of XO, or stays at mid-rail when dead
proc squarer_rows {amplitude dead cycles} {
    set period [expr {1 / 24e6}]
    set rows {}
    for {set i 0} {$i <= $cycles * 200} {incr i} {
        set t [expr {$i * $period / 200}]
        set xo [expr {0.45 + $amplitude * cos(2 * $model::pi * 24e6 * $t)}]
        set phase [expr {fmod($t - 0.25 * $period - 3e-9 + 10 * $period, $period) / $period}]
        set clk [expr {$dead ? 0.6 : ($phase < 0.5 ? 1.2 : 0.0)}]
        lappend rows [list $t $xo $clk -2e-5]
    }
    return $rows
}

test squarer-delay {a 3 ns delay and a full swing} -body {
    set period [expr {1 / 24e6}]
    set figure [lindex [model::squarer_figures [squarer_rows 0.1 0 12] {0.1} \
                            [list [list [expr {2 * $period}] [expr {10 * $period}]]] 0.45 1.2 $period] 0]
    list [dict get $figure full] [close_to [dict get $figure delay] 3e-9 0.02] \
        [close_to [dict get $figure current] 2e-5 1e-9]
} -result {1 1 1}

test squarer-dead {a CLK stuck at mid-rail is no swing} -body {
    set period [expr {1 / 24e6}]
    dict get [lindex [model::squarer_figures [squarer_rows 0.005 1 12] {0.005} \
                          [list [list [expr {2 * $period}] [expr {10 * $period}]]] 0.45 1.2 $period] 0] full
} -result 0

test squarer-minimum {the minimum is the lowest of the top run of full levels} -body {
    model::squarer_minimum [list {amplitude 0 full 0} {amplitude 0.01 full 1} \
                                {amplitude 0.02 full 0} {amplitude 0.03 full 1} {amplitude 0.05 full 1}]
} -result 0.03

# ---- model parameter file -------------------------------------------------

set vvp [file join [tcltest::temporaryDirectory] cisvel_model_test.vvp]
exec iverilog -g2012 -s cisvel_model -o $vvp \
    [file join $bench::root model cisvel_model.sv] [file join $bench::root rtl cisvel_loop.sv]

test params-committed {the committed set starts and settles at the nominal code} -body {
    set output [exec vvp -n $vvp +params=[file join $cases model_params.txt]]
    list [regexp -line {^startup_us = [0-9.]+$} $output] [regexp -line {^final_code = 41$} $output]
} -result {1 1}

test params-garbled {an unknown name fails} -body {
    exec vvp -n $vvp +params=[file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*unknown parameter*}

test params-short {a table with a code missing fails} -body {
    exec vvp -n $vvp +params=[file join $cases model_params_short.txt]
} -returnCodes error -match glob -result {*has no code 63*}

test params-missing {no parameter file fails} -body {
    exec vvp -n $vvp +params=[file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

file delete $vvp
cleanupTests
