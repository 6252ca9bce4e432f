# ---------------------------------------------------------------------------
# alcloop.test.tcl  --  tests of the regulation loop figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts alcloop.tcl]
set cases [file join [file dirname [info script]] cases]
set pi $alcloop::pi
set period $alcloop::period
set omega [expr {2 * $pi * 24e6}]

# admittance of r in series with c at 24 MHz, as {re im}
proc series_y {r c} {
    set x [expr {-1.0 / ($::omega * $c)}]
    settled::div {1.0 0.0} [list $r $x]
}

# cycle rows {t a current rn} with the current stepping from i0 by di at
# tstep as a first-order lag of time constant tau
proc lag_cycles {i0 di tstep tau cycles} {
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {($k + 0.5) * $::period}]
        set i $i0
        if {$t > $tstep} { set i [expr {$i0 + $di * (1.0 - exp(-($t - $tstep) / $tau))}] }
        lappend rows [list $t 0.25 $i [expr {20.0 + 1e5 * ($i - $i0)}]]
    }
    return $rows
}

# drive rows {t xi xo current}: XI 0.25 sin(wt), XO 0.2 sin(wt + theta)
proc drive_rows {theta current cycles} {
    set rows {}
    for {set n 0} {$n <= 100 * $cycles} {incr n} {
        set t [expr {$n * $::period / 100.0}]
        set p [expr {$::omega * $t}]
        lappend rows [list $t [expr {0.3 + 0.25 * sin($p)}] [expr {0.3 + 0.2 * sin($p + $theta)}] $current]
    }
    return $rows
}

# ---- load stand-in --------------------------------------------------------

test standin-known {series R and C on each node and a coupling come back} -body {
    set ya [series_y 2.5 12e-12]
    set yb [series_y 3.0 12.4e-12]
    set yc [list 0.0 [expr {$omega * 36e-15}]]
    set result [alcloop::standin [settled::add $ya $yc] [settled::scale $yc -1.0] [settled::add $yb $yc]]
    list [format %.3f [dict get $result rload_xi]] [format %.3f [expr {1e12 * [dict get $result cload_xi]}]] \
        [format %.3f [dict get $result rload_xo]] [format %.3f [expr {1e12 * [dict get $result cload_xo]}]] \
        [format %.2f [expr {1e15 * [dict get $result cload_m]}]]
} -result {2.500 12.000 3.000 12.400 36.00}

test standin-gain {a node that gives power fails} -body {
    alcloop::standin [series_y -2.5 12e-12] {0.0 0.0} [series_y 3.0 12e-12]
} -returnCodes error -match glob -result {*load on xi is not a lossy capacitance*}

test standin-garbled {a word among the admittances fails} -body {
    alcloop::standin {1e-6 abc} {0.0 0.0} [series_y 3.0 12e-12]
} -returnCodes error -match glob -result {*not a number*}

# ---- cycles of a driven run -----------------------------------------------

test cycles-rn {RN from the phase of XO against XI and the drive} -body {
    set cycles [alcloop::cycle_rows [drive_rows 0.1 40e-6 4] [list 1.0 1e-3 0.0 1]]
    lassign [lindex $cycles 2] t a i rn
    list [format %.2f [expr {$t / $period}]] [format %.4f $a] [format %.1f [expr {1e6 * $i}]] [format %.3f $rn]
} -result {2.50 0.2500 40.0 19.967}

test cycles-rn-sign {XO lagging XI gives a loss} -body {
    set cycles [alcloop::cycle_rows [drive_rows -0.1 40e-6 4] [list 1.0 1e-3 0.0 1]]
    format %.3f [lindex $cycles 1 3]
} -result -19.967

test cycles-levels {a doubled drive from the second level halves RN} -body {
    set cycles [alcloop::cycle_rows [drive_rows 0.1 40e-6 4] [list [expr {2 * $period}] 1e-3 1e-3 2]]
    list [format %.3f [lindex $cycles 1 3]] [format %.3f [lindex $cycles 3 3]]
} -result {19.967 9.983}

test cycles-short {less than two cycles fails} -body {
    alcloop::cycle_rows [drive_rows 0.1 40e-6 1] [list 1.0 1e-3 0.0 1]
} -returnCodes error -match glob -result {*fewer than two cycles*}

# ---- operating point ------------------------------------------------------

test crossing-inside {Rm of 20 ohm between 35 and 12 ohm} -body {
    lassign [alcloop::crossing {0.250 60e-6 35.0} {0.255 30e-6 12.0} 20.0] values k
    list [format %.4f [lindex $values 0]] [format %.2f [expr {1e6 * [lindex $values 1]}]] [format %.4f $k]
} -result {0.2533 40.43 0.6522}

test crossing-outside {both levels above Rm extrapolate past the second} -body {
    lassign [alcloop::crossing {0.250 60e-6 45.0} {0.255 30e-6 30.0} 20.0] values k
    list [format %.4f [lindex $values 0]] [format %.4f $k]
} -result {0.2583 1.6667}

test crossing-rising {RN that rises with the drive fails} -body {
    alcloop::crossing {0.250 60e-6 12.0} {0.255 30e-6 35.0} 20.0
} -returnCodes error -match glob -result {*does not fall*}

test crossing-garbled {a missing value fails} -body {
    alcloop::crossing {0.250 35.0} {0.255 30e-6 12.0} 20.0
} -returnCodes error -match glob -result {*same values*}

test next-bracket {between the nearest points either side of Rm, in either order} -body {
    set points {{-7.80 40.0} {-7.78 30.0} {-7.70 5.0} {-7.72 10.0}}
    list [format %.4f [alcloop::next_drive $points 20.0 0.058]] \
        [format %.4f [alcloop::next_drive [lreverse $points] 20.0 0.058]]
} -result {-7.7500 -7.7500}

test next-edge {a point close to one end of the bracket is moved 30% in} -body {
    format %.4f [alcloop::next_drive {{-7.80 20.5} {-7.70 5.0}} 20.0 0.058]
} -result -7.7700

test next-above {RN above Rm on both levels extrapolates upward} -body {
    format %.4f [alcloop::next_drive {{-7.80 40.0} {-7.78 30.0}} 20.0 0.058]
} -result -7.7600

test next-below-far {RN far below Rm moves down by the limit} -body {
    format %.4f [alcloop::next_drive {{-7.70 5.0} {-7.68 4.9}} 20.0 0.058]
} -result -7.7580

test next-garbled {a point without RN fails} -body {
    alcloop::next_drive {{-7.70 5.0} {-7.68}} 20.0 0.058
} -returnCodes error -match glob -result {*ln drive and RN*}

# ---- step response --------------------------------------------------------

test response-lag {a 1 us lag is down 3 dB and 45 degrees at 1/tau} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 600]
    lassign [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] rows before after
    set h [alcloop::response $rows [expr {1.0 / $tau}]]
    list [format %.1f [expr {1e6 * $before}]] [format %.2f [expr {1e6 * $after}]] \
        [format %.3f [model::magnitude $h]] [format %.1f [expr {180 / $pi * atan2([lindex $h 1], [lindex $h 0])}]]
} -result {60.0 30.00 0.707 -45.0}

test response-twice {at 2/tau the lag is 63.4 degrees} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 600]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    set h [alcloop::response $rows [expr {2.0 / $tau}]]
    expr {abs(180 / $pi * atan2([lindex $h 1], [lindex $h 0]) + 63.43) < 0.2}
} -result 1

test response-rn {the RN column is normalised like the current} -body {
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] 1e-6 600]
    lassign [alcloop::step_response $cycles 3 [expr {100 * $period}] [expr {10 * $period}]] rows before after
    list [format %.1f $before] [format %.1f $after] [format %.3f [lindex $rows 0 1]]
} -result {20.0 17.0 0.021}

test response-flat {a column that does not move fails} -body {
    alcloop::step_response [lag_cycles 60e-6 0.0 [expr {100 * $period}] 1e-6 300] 2 \
        [expr {100 * $period}] [expr {10 * $period}]
} -returnCodes error -match glob -result {*does not move*}

test response-garbled {a word in the response fails} -body {
    alcloop::response {{2e-8 0.1} {6e-8 abc}} 1e5
} -returnCodes error -match glob -result {*not a number*}

# ---- margin ---------------------------------------------------------------

test margin-lag {k tau = 1 with a first-order lag: 51.8 degrees at 0.786 / tau} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 800]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    lassign [alcloop::margin [expr {1.0 / $tau}] $rows] f pm
    list [format %.3f [expr {2 * $pi * $f * $tau}]] [format %.1f $pm]
} -result {0.786 51.8}

test margin-double {doubling k lowers the margin to 38.7 degrees} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 800]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    format %.1f [lindex [alcloop::margin [expr {2.0 / $tau}] $rows] 1]
} -result 38.7

test margin-flat {an ideal regulator leaves the integrator's 90 degrees} -body {
    set rows {}
    for {set k 0} {$k < 100} {incr k} { lappend rows [list [expr {($k + 0.5) * $period}] 1.0] }
    lassign [alcloop::margin 1e5 $rows] f pm
    list [format %.0f [expr {2 * $pi * $f}]] [format %.1f $pm]
} -result {100000 90.0}

test margin-sign {a loop gain of the wrong sign fails} -body {
    alcloop::margin -1e5 {{2e-8 1.0} {6e-8 1.0}}
} -returnCodes error -match glob -result {*does not regulate*}

test kick-lag {k tau = 1 with a first-order lag gives zeta 0.5 and 16.3%} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 800]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    expr {abs([alcloop::kick_overshoot [expr {1.0 / $tau}] $rows] - 0.163) < 0.01}
} -result 1

test kick-lag-quarter {k tau = 0.25 is critically damped and does not swing past} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 800]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    expr {[alcloop::kick_overshoot [expr {0.25 / $tau}] $rows] < 0.005}
} -result 1

test kick-lag-four {k tau = 4 gives zeta 0.25 and 44.4%} -body {
    set tau 1e-6
    set cycles [lag_cycles 60e-6 -30e-6 [expr {100 * $period}] $tau 800]
    set rows [lindex [alcloop::step_response $cycles 2 [expr {100 * $period}] [expr {10 * $period}]] 0]
    expr {abs([alcloop::kick_overshoot [expr {4.0 / $tau}] $rows] - 0.444) < 0.02}
} -result 1

# ---- worst case -----------------------------------------------------------

test lowest-order {the lowest margin whichever order the codes come in} -body {
    list [alcloop::lowest {0 27.6 41 77.4 63 82.8}] [alcloop::lowest {63 82.8 41 77.4 0 27.6}]
} -result {{0 27.6} {0 27.6}}

test lowest-empty {no values fail} -body {
    alcloop::lowest {}
} -returnCodes error -match glob -result {*no values*}

test lowest-garbled {a word among the values fails} -body {
    alcloop::lowest {0 27.6 41 nan?}
} -returnCodes error -match glob -result {*not a number*}

# ---- settling -------------------------------------------------------------

test settled-flat {a level that holds passes} -body {
    format %.3g [alcloop::check_settled [lag_cycles 60e-6 -30e-6 [expr {10 * $period}] 1e-7 200] \
                     2 [expr {200 * $period}] [expr {10 * $period}] 0.3e-6]
} -result 0

test settled-moving {a lag still moving at the end fails} -body {
    alcloop::check_settled [lag_cycles 60e-6 -30e-6 [expr {10 * $period}] 5e-6 200] \
        2 [expr {200 * $period}] [expr {10 * $period}] 0.3e-6
} -returnCodes error -match glob -result {*moves by*}

# ---- inputs ---------------------------------------------------------------

test arm-resistance {Rm of the board's arm} -body {
    alcloop::arm_resistance [file join [file dirname [info script]] .. benches board.spice]
} -result 20

test arm-missing {a board without an arm fails} -body {
    alcloop::arm_resistance [file join $cases alcloop_board_no_arm.spice]
} -returnCodes error -match glob -result {*no arm resistance*}

test row-short {a row of five columns where six are expected fails} -body {
    alcloop::read_row [file join $cases alcloop_row_short.txt] 6
} -returnCodes error -match glob -result {*expected one row of 6 columns*}

# ---- long runs ------------------------------------------------------------

test envelope-known {a step of XI from 250 to 260 mV after six cycles} -body {
    set rows [alcloop::envelope [file join $cases alcloop_envelope.txt]]
    lassign [lindex $rows 2] t a i pc
    lassign [lindex $rows 8] - a2 i2 pc2
    list [llength $rows] [format %.1f [expr {$t / $period}]] [expr {abs($a - 0.25) < 0.004}] \
        [expr {abs($a2 - 0.26) < 0.004}] [format %.0f [expr {1e6 * $i}]] [format %.0f [expr {1e6 * $i2}]] [format %.2f $pc2]
} -result {11 2.5 1 1 40 30 0.65}

test envelope-short {a line of five columns fails} -body {
    alcloop::envelope [file join $cases alcloop_envelope_short.txt]
} -returnCodes error -match glob -result {*expected 6 columns*}

# a kicked envelope around 250 mV: down to 240 mV at tkick for 1 us, then
# 2 mV past the final value for 1 us and back at 250 mV, or with ramp set a
# slow ramp from 240 mV to the end
proc kicked {tkick cycles {ramp 0}} {
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t [expr {($k + 0.5) * $::period}]
        set a 0.25
        if {$t >= $tkick && $t < $tkick + 1e-6} { set a 0.24 }
        if {$t >= $tkick + 1e-6 && $t < $tkick + 2e-6} { set a 0.252 }
        if {$ramp && $t >= $tkick + 1e-6} { set a [expr {0.24 + 2e3 * ($t - $tkick - 1e-6)}] }
        lappend rows [list $t $a 40e-6 0.6]
    }
    return $rows
}

test kick-overshoot {a swing of 20% past the final value, settled 2 us after the kick} -body {
    set figures [alcloop::kick_figures [kicked 5e-6 400] 5e-6 5.1e-6 [expr {20 * $period}] 0.1]
    list [format %.1f [dict get $figures overshoot_pct]] [format %.1f [expr {1e3 * [dict get $figures peak]}]] \
        [format %.1f [expr {1e3 * [dict get $figures final]}]] [format %.2f [expr {1e6 * [dict get $figures settle_s]}]]
} -result {20.0 240.0 250.0 1.98}

test kick-upward {a kick upward gives the same figures} -body {
    set rows [lmap row [kicked 5e-6 400] {lset row 1 [expr {0.5 - [lindex $row 1]}]}]
    set figures [alcloop::kick_figures $rows 5e-6 5.1e-6 [expr {20 * $period}] 0.1]
    list [format %.1f [dict get $figures overshoot_pct]] [format %.1f [expr {1e3 * [dict get $figures peak]}]]
} -result {20.0 260.0}

test kick-unsettled {a run that ends away from its final value fails} -body {
    alcloop::kick_figures [kicked 5e-6 400 1] 5e-6 5.1e-6 [expr {20 * $period}] 0.1
} -returnCodes error -match glob -result {*does not settle*}

cleanupTests
