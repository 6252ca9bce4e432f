# ---------------------------------------------------------------------------
# wave.test.tcl  --  tests of the waveform figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts bench.tcl]

# rows {t v}: a sine of amplitude a around dc, period 40 ns, 100 points a cycle
proc sine_rows {a dc cycles {period 40e-9}} {
    set rows {}
    set points [expr {100 * $cycles}]
    for {set i 0} {$i <= $points} {incr i} {
        set t [expr {$i * $period / 100.0}]
        lappend rows [list $t [expr {$dc + $a * sin(2 * 3.14159265358979 * $t / $period)}]]
    }
    return $rows
}

# ---- crossings and edges --------------------------------------------------

test edges-rising {rising crossings of a sine fall at whole periods} -body {
    set edges [wave::crossings [sine_rows 0.5 0.6 10] 1 0.6 1]
    list [llength $edges] [format %.2f [expr {[lindex $edges 1] * 1e9}]]
} -result {9 80.00}

test edges-falling {falling crossings fall at half periods} -body {
    format %.2f [expr {[lindex [wave::crossings [sine_rows 0.5 0.6 10] 1 0.6 -1] 0] * 1e9}]
} -result 20.00

test edges-count {edges are counted inside the span only} -body {
    set edges {1 2 3 4 5}
    list [wave::count_edges $edges 1 4] [wave::count_edges $edges 0 4]
} -result {3 4}

test cycles-elapsed {cycles from elapsed time at a 40 ns period, two edges missing} -body {
    set edges {}
    for {set i 3} {$i <= 20} {incr i} {
        if {$i != 7 && $i != 12} { lappend edges [expr {$i * 40e-9}] }
    }
    format %.2f [wave::cycles $edges 10e-9 810e-9]
} -result 20.00

test cycles-span {only edges inside the span set the period} -body {
    set edges {0 25e-9 50e-9 75e-9 100e-9 140e-9 180e-9 220e-9 260e-9 285e-9 310e-9 335e-9}
    format %.2f [wave::cycles $edges 90e-9 260e-9]
} -result 4.25

test cycles-few {fewer than four edges fail} -body {
    wave::cycles {1e-9 41e-9 81e-9} 0 100e-9
} -returnCodes error -match glob -result {*too few clock edges*}

test code-at {three of four lines high, read after a step} -body {
    set rows {{0 0 0 0 0} {1e-9 1.2 1.2 0 1.2} {2e-9 1.2 1.2 1.2 1.2}}
    list [wave::code_at $rows {1 2 3 4} 0.5e-9 0.6] [wave::code_at $rows {1 2 3 4} 2e-9 0.6] \
        [wave::code_at $rows {1 2 3 4} 0 0.6]
} -result {3 4 0}

test code-at-late {a time after the last row fails} -body {
    wave::code_at {{0 0} {1e-9 1}} {1} 2e-9 0.5
} -returnCodes error -match glob -result {*no point*}

test first-never {a level never crossed fails} -body {
    wave::first_crossing [sine_rows 0.5 0.6 4] 1 2.0 1
} -returnCodes error -match glob -result {*never crosses*}

# ---- amplitude ------------------------------------------------------------

test amplitude-known {120 mV sine} -body {
    format %.4f [wave::amplitude [sine_rows 0.12 0.4 4] 1 40e-9 80e-9]
} -result 0.1200

test amplitude-empty {a span with no points fails} -body {
    wave::amplitude [sine_rows 0.12 0.4 4] 1 1.0 2.0
} -returnCodes error -match glob -result {too few points*}

# ---- rail gap -------------------------------------------------------------

# a clock from 0.05 to 1.15 V on a 1.2 V rail, with one cycle reaching only 1.0 V
proc clock_rows {} {
    set rows [sine_rows 0.55 0.6 10]
    set out {}
    foreach row $rows {
        lassign $row t v
        if {$t > 200e-9 && $t < 240e-9 && $v > 1.0} { set v 1.0 }
        lappend out [list $t $v]
    }
    return $out
}

test rail-gap-worst-high {the short cycle sets the figure} -body {
    set rows [clock_rows]
    set edges [wave::crossings $rows 1 0.6 1]
    format %.2f [wave::rail_gap $rows 1 1.2 $edges 0 1]
} -result 16.67

test rail-gap-worst-low {a low that stays off its rail sets it, the other order} -body {
    set rows {}
    foreach row [sine_rows 0.55 0.6 10] {
        lassign $row t v
        if {$t > 200e-9 && $t < 240e-9 && $v < 0.15} { set v 0.15 }
        lappend rows [list $t $v]
    }
    set edges [wave::crossings $rows 1 0.6 1]
    format %.2f [wave::rail_gap $rows 1 1.2 $edges 0 1]
} -result 12.50

test rail-gap-span {cycles outside the span are left out} -body {
    set rows [clock_rows]
    set edges [wave::crossings $rows 1 0.6 1]
    format %.2f [wave::rail_gap $rows 1 1.2 $edges 0 190e-9]
} -result 4.17

test rail-gap-none {no whole cycle fails} -body {
    set rows [sine_rows 0.55 0.6 10]
    wave::rail_gap $rows 1 1.2 [wave::crossings $rows 1 0.6 1] 0 50e-9
} -returnCodes error -match glob -result {no whole clock cycle*}

# ---- settling -------------------------------------------------------------

# first-order rise to 0.5 V with a 1 us time constant
proc rise_rows {} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend rows [list $t [expr {0.5 * (1 - exp(-$t / 1e-6))}]]
    }
    return $rows
}

test settle-known {5% settling of a first-order rise is 3 time constants} -body {
    format %.2f [expr {[wave::settle [rise_rows] 1 0.5 0.05] * 1e6}]
} -result 3.00

test settle-never {a signal still outside the band at the end fails} -body {
    wave::settle [rise_rows] 1 0.7 0.05
} -returnCodes error -match glob -result {*does not settle*}

test mean-after {mean of the tail of a rise} -body {
    format %.4f [wave::mean_after {{0 0.0} {1 1.0} {2 2.0} {3 4.0}} 1 2]
} -result 3.0000

test mean-after-empty {a start after the last point fails} -body {
    wave::mean_after {{0 0.0} {1 1.0}} 1 5
} -returnCodes error -match glob -result {no points*}

# ---- envelope -------------------------------------------------------------

# a 24 MHz sine whose amplitude grows as a0 exp(rate t)
proc growing_rows {a0 rate cycles} {
    set rows {}
    set period [expr {1 / 24e6}]
    for {set i 0} {$i <= 100 * $cycles} {incr i} {
        set t [expr {$i * $period / 100.0}]
        lappend rows [list $t [expr {0.4 + $a0 * exp($rate * $t) * sin(2 * 3.14159265358979 * $t / $period)}]]
    }
    return $rows
}

test envelope-grow {growth rate of a known envelope} -body {
    set period [expr {1 / 24e6}]
    lassign [wave::envelope_rate [growing_rows 0.2 1e5 150] 1 $period [expr {30 * $period}] [expr {150 * $period}]] rate amplitude
    list [expr {abs($rate / 1e5 - 1) < 0.02}] [expr {$amplitude > 0.2}]
} -result {1 1}

test envelope-decay {a decaying envelope has a negative rate} -body {
    set period [expr {1 / 24e6}]
    expr {[lindex [wave::envelope_rate [growing_rows 0.2 -1e5 150] 1 $period [expr {30 * $period}] [expr {150 * $period}]] 0] < 0}
} -result 1

test envelope-noise {100 points a cycle over 119 cycles bound the rate to about 100 1/s} -body {
    set period [expr {1 / 24e6}]
    set noise [lindex [wave::envelope_rate [growing_rows 0.2 1e5 150] 1 $period [expr {30 * $period}] [expr {150 * $period}]] 2]
    expr {$noise > 95 && $noise < 105}
} -result 1

test zero-growth {zero crossing between presets, given in either order} -body {
    set a [wave::zero_growth {{2e4 0.2 100} {-1e4 0.35 100} {-3e4 0.5 100}}]
    set b [wave::zero_growth {{-3e4 0.5 100} {2e4 0.2 100} {-1e4 0.35 100}}]
    list [format %.3f $a] [format %.3f $b]
} -result {0.300 0.300}

test zero-growth-unequal {a crossing nearer the upper preset, with its decay twice the growth} -body {
    format %.4f [wave::zero_growth {{1e4 0.25 100} {-2e4 0.4 100} {-4e4 0.55 100}}]
} -result 0.3000

test zero-growth-none {growth at every preset fails} -body {
    wave::zero_growth {{2e4 0.2 100} {1e4 0.35 100} {5e3 0.5 100}}
} -returnCodes error -match glob -result {*does not change*}

test zero-growth-decay {decay at every preset fails} -body {
    wave::zero_growth {{-2e4 0.2 100} {-1e4 0.35 100} {-5e3 0.5 100}}
} -returnCodes error -match glob -result {*does not change*}

test zero-growth-equal {equal rates fail} -body {
    wave::zero_growth {{-800 0.25 100} {-800 0.4 100} {-800 0.55 100}}
} -returnCodes error -match glob -result {*flat*}

test zero-growth-flat {rates on both sides of zero within their noise fail} -body {
    wave::zero_growth {{60 0.25 100} {-40 0.4 100} {20 0.55 100}}
} -returnCodes error -match glob -result {*flat*}

test zero-growth-pair {a bracketing pair within its noise fails though the others spread} -body {
    wave::zero_growth {{2e4 0.2 100} {50 0.35 100} {-50 0.5 100}}
} -returnCodes error -match glob -result {*flat within their noise*}

test zero-growth-garbled {a preset without its noise fails} -body {
    wave::zero_growth {{2e4 0.2} {-1e4 0.35 100}}
} -returnCodes error -match glob -result {expected a preset*}

# ---- bench helpers --------------------------------------------------------

test magnitude-between {magnitude interpolated between rows} -body {
    format %.3f [bench::magnitude_at {{1.0 3.0 4.0 0 0 0} {2.0 6.0 8.0 0 0 0}} 1.5 1 2]
} -result 7.500

test magnitude-outside {a frequency outside the sweep fails} -body {
    bench::magnitude_at {{1.0 3.0 4.0} {2.0 6.0 8.0}} 2.5 1 2
} -returnCodes error -match glob -result {*outside the sweep*}

test trim-bits {code 41 on the six trim pins} -body {
    bench::trim_params 41
} -result {trim5 1 trim4 0 trim3 1 trim2 0 trim1 0 trim0 1}

test printed-found {a printed figure is read} -body {
    bench::printed "x = 1\ncode = 41\n" code
} -result 41

test printed-garbled {a figure that is not a number fails} -body {
    bench::printed "code = forty\n" code
} -returnCodes error -match glob -result {*printed no code*}


# ---- windows of a long run ------------------------------------------------

# wrdata rows {t clk t xi}: a clock (a clipped sine) of the given periods in
# turn, one per span, and XI a sine of amplitude a, 100 points a cycle
proc window_file {spans a} {
    set path [tcltest::makeFile {} window_wave.txt]
    set fh [open $path w]
    set t 0.0
    set phase 0.0
    foreach span $spans {
        lassign $span period duration
        set h [expr {$period / 100.0}]
        set end [expr {$t + $duration}]
        while {$t < $end - 0.5 * $h} {
            set clk [expr {min(1.2, max(0.0, 0.6 + 6.0 * sin(2 * 3.14159265358979 * $phase)))}]
            set xi [expr {0.4 + $a * sin(2 * 3.14159265358979 * $phase)}]
            puts $fh "$t $clk $t $xi"
            set t [expr {$t + $h}]
            set phase [expr {$phase + 0.01}]
        }
    }
    close $fh
    return $path
}

test windows-frequency {a 25 MHz clock reads 25 MHz in each window, XI 0.3 V} -body {
    set rows [wave::windows [window_file {{40e-9 2.1e-6}} 0.3] 1e-6 0.6]
    lmap row $rows {list [format %.4f [expr {1e-6 * [lindex $row 1]}]] [format %.3f [lindex $row 2]]}
} -result {{25.0000 0.300} {25.0000 0.300}}

test windows-order {the period steps from 40 to 50 ns at 1 us, read in order} -body {
    set rows [wave::windows [window_file {{40e-9 1e-6} {50e-9 1.1e-6}} 0.2] 0.5e-6 0.6]
    lmap row [lreplace $rows 1 1] {list [format %.2f [expr {1e6 * [lindex $row 0]}]] [format %.4f [expr {1e-6 * [lindex $row 1]}]]}
} -result {{0.25 25.0000} {1.25 20.0000} {1.75 20.0000}}

test windows-garbled {a garbled number fails} -body {
    wave::windows [file join [file dirname [info script]] cases settle_garbled.txt] 1e-9 0.6
} -returnCodes error -match glob -result {*not a number*}

test windows-columns {rows of two columns fail} -body {
    wave::windows [file join [file dirname [info script]] cases z_two_columns.txt] 1e-9 0.6
} -returnCodes error -match glob -result {*expected 4 columns*}

test windows-missing {a missing file fails} -body {
    wave::windows [file join [file dirname [info script]] cases no_such_wave.txt] 1e-6 0.6
} -returnCodes error -match glob -result {*no such file*}

test windows-short {a run shorter than one window fails} -body {
    wave::windows [window_file {{40e-9 0.5e-6}} 0.3] 1e-6 0.6
} -returnCodes error -match glob -result {*less than one window*}


# ---- long start record ----------------------------------------------------

# rows of the long start bench: XI a 25 MHz sine of amplitude a, line 0 on
# from 1.2 us, line 4 from 2.2 us, RDY from rdy_at, 3.2 us in all
proc start_file {a rdy_at} {
    set path [tcltest::makeFile {} start_wave.txt]
    set fh [open $path w]
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.4e-9}]
        set xi [expr {0.4 + $a * sin(2 * 3.14159265358979 * 25e6 * $t)}]
        set rdy [expr {$t >= $rdy_at ? 1.2 : 0.0}]
        set row [list $t $xi $t 0.0 $t $rdy]
        foreach on {1.2e-6 2.2e-6 1 1 1 1 1 1 1 1 1} {
            lappend row $t [expr {$t >= $on ? 1.2 : 0.0}]
        }
        puts $fh [join $row " "]
    }
    close $fh
    return $path
}

test start-record {amplitude, code and RDY a microsecond, RDY time} -body {
    set out [tcltest::makeFile {} start_record.txt]
    set rdy [wave::start_record [start_file 0.25 2.5e-6] $out 1.2]
    set fh [open $out r]
    set rows [lrange [split [string trim [read $fh]] \n] 1 end]
    close $fh
    list [format %.2f [expr {1e6 * $rdy}]] [lmap row $rows {lrange $row 1 3}]
} -result {2.50 {{0.25000 0 0} {0.25000 1 0} {0.25000 5 1}}}

test start-record-late {RDY later than the run reads empty} -body {
    wave::start_record [start_file 0.1 5e-6] [tcltest::makeFile {} start_record.txt] 1.2
} -result {}

test start-record-garbled {a garbled number fails} -body {
    wave::start_record [file join [file dirname [info script]] cases start_garbled.txt] \
        [tcltest::makeFile {} start_record.txt] 1.2
} -returnCodes error -match glob -result {*not a number*}

test start-record-columns {rows of the wrong width fail} -body {
    wave::start_record [file join [file dirname [info script]] cases settle_garbled.txt] \
        [tcltest::makeFile {} start_record.txt] 1.2
} -returnCodes error -match glob -result {*expected 28 columns*}

# ---- level drift ----------------------------------------------------------

# rows {t v} at 100 points a 24 MHz cycle from 0 to 2 us: a level rising at
# slope V/s from 0.6 V, with 20 mV of 24 MHz and 5 mV of 48 MHz ripple
proc level_rows {slope} {
    set rows {}
    set w [expr {2 * 3.14159265358979 * 24e6}]
    for {set i 0} {$i <= 4800} {incr i} {
        set t [expr {$i / 24e8}]
        lappend rows [list $t [expr {0.6 + $slope * $t + 0.02 * sin($w * $t + 0.7) + 0.005 * cos(2 * $w * $t)}]]
    }
    return $rows
}

# ---- settling of a long start ---------------------------------------------

# wrdata rows {t clk t xi t pc t icore}: a 25 MHz clock that starts at
# clk_on and stands at 25 MHz (1 + ppm) before t_step and at 25 MHz after,
# XI 0.3 V, PC moving from 0.35 to pc_end with time constant tau_pc and the
# core current at 40 uA
proc settle_file {clk_on ppm t_step pc_end tau_pc duration} {
    set path [tcltest::makeFile {} settle_wave.txt]
    set fh [open $path w]
    set h 0.4e-9
    set phase 0.0
    for {set t 0.0} {$t < $duration} {set t [expr {$t + $h}]} {
        set f [expr {$t < $t_step ? 25e6 * (1.0 + 1e-6 * $ppm) : 25e6}]
        set phase [expr {$phase + $f * $h}]
        set clk [expr {$t < $clk_on ? 0.0 : min(1.2, max(0.0, 0.6 + 6.0 * sin(2 * 3.14159265358979 * $phase)))}]
        set xi [expr {0.4 + 0.3 * sin(2 * 3.14159265358979 * $phase)}]
        set pc [expr {$pc_end + (0.35 - $pc_end) * exp(-$t / $tau_pc)}]
        puts $fh "$t $clk $t $xi $t $pc $t 4e-5"
    }
    close $fh
    return $path
}

test settle-windows {an unclocked window, then 25 MHz plus 100 ppm, then 25 MHz} -body {
    set rows [wave::settle_windows [settle_file 0.92e-6 100 3e-6 0.35 1e-6 6e-6] 1e-6 0.6]
    lmap row $rows {
        lassign $row t f amplitude pc icore
        list [format %.1f [expr {1e6 * $t}]] [expr {$f eq "" ? "-" : [format %.1f [expr {1e6 * ($f / 25e6 - 1)}]]}] \
            [format %.3f $amplitude] [format %.3f $pc] [format %.1f [expr {1e6 * $icore}]]
    }
} -result {{0.5 - 0.300 0.350 40.0} {1.5 100.0 0.300 0.350 40.0} {2.5 100.0 0.300 0.350 40.0} {3.5 0.0 0.300 0.350 40.0} {4.5 0.0 0.300 0.350 40.0}}

test settle-windows-garbled {a garbled number fails} -body {
    set path [tcltest::makeFile "0 0 0 0.4 0 0.3 0 4e-5\n1e-9 1.2 1e-9 0.41 1e-9 0.3x 1e-9 4e-5\n" settle_bad.txt]
    wave::settle_windows $path 1e-9 0.6
} -returnCodes error -match glob -result {*line 2: not a number*}

test settle-windows-columns {rows of four columns fail} -body {
    wave::settle_windows [file join [file dirname [info script]] cases settle_garbled.txt] 1e-9 0.6
} -returnCodes error -match glob -result {*expected 8 columns*}

test settle-windows-missing {a missing file fails} -body {
    wave::settle_windows [file join [file dirname [info script]] cases no_such_wave.txt] 1e-6 0.6
} -returnCodes error -match glob -result {*no such file*}

# rows {t_mid f amplitude pc} of 5 us windows: ppm before each window's
# clock, PC at 0.6 V
proc settle_rows {ppms {pcs {}}} {
    set rows {}
    set k 0
    foreach ppm $ppms {
        set f [expr {$ppm eq "-" ? "" : 24e6 * (1.0 + 1e-6 * $ppm)}]
        set pc [expr {[llength $pcs] > $k ? [lindex $pcs $k] : 0.6}]
        lappend rows [list [expr {2.5e-6 + 5e-6 * $k}] $f 0.25 $pc]
        incr k
    }
    return $rows
}

test settled-clock {start-up at the end of the last window outside 20 ppm} -body {
    set result [wave::settled_clock [settle_rows {- - 80 30 -25 12 5 1 0 0 0 0 0 0 0}] 5e-6 20e-6 1e-3 50e-6]
    list [format %.1f [expr {1e6 * [dict get $result startup]}]] [format %.1f [expr {1e6 * [dict get $result inside]}]]
} -result {25.0 50.0}

test settled-clock-sign {a window 25 ppm low counts as much as one 25 ppm high} -body {
    set low [wave::settled_clock [settle_rows {- 30 -25 0 0 0 0 0 0 0 0 0 0}] 5e-6 20e-6 1e-3 50e-6]
    set high [wave::settled_clock [settle_rows {- -30 25 0 0 0 0 0 0 0 0 0 0}] 5e-6 20e-6 1e-3 50e-6]
    list [dict get $low startup] [dict get $high startup]
} -result {1.5e-5 1.5e-5}

test settled-clock-short {too short a hold inside the band fails} -body {
    wave::settled_clock [settle_rows {- - 80 30 -25 0 0 0 0 0 0 0 0}] 5e-6 20e-6 1e-3 50e-6
} -returnCodes error -match glob -result {*inside the band for only 40.0 us*}

test settled-clock-pc {PC still moving in the hold fails} -body {
    wave::settled_clock [settle_rows {- 30 0 0 0 0 0 0 0 0 0 0 0} \
        {0.5 0.55 0.5985 0.599 0.5992 0.5993 0.5994 0.5995 0.5996 0.5993 0.6005 0.6 0.6}] 5e-6 20e-6 1e-3 50e-6
} -returnCodes error -match glob -result {PC still moves by 1.2 mV a window at 52.5 us}

test settled-clock-unclocked {no clock in the last window fails} -body {
    wave::settled_clock [settle_rows {- 30 0 0 0 0 0 0 0 0 0 0 -}] 5e-6 20e-6 1e-3 50e-6
} -returnCodes error -match glob -result {*does not run in the last window*}

# ---- level drift ----------------------------------------------------------

# rows {t v}: a level rising at slope V/s under a 24 MHz ripple of 10 mV, 100
# points a cycle
proc ramp_rows {level slope cycles} {
    set rows {}
    set period [expr {1 / 24e6}]
    for {set i 0} {$i <= 100 * $cycles} {incr i} {
        set t [expr {$i * $period / 100.0}]
        lappend rows [list $t [expr {$level + $slope * $t + 0.01 * sin(2 * 3.14159265358979 * $t / $period)}]]
    }
    return $rows
}

test drift-flat {a flat level under its ripple does not drift} -body {
    expr {abs([wave::level_drift [level_rows 0.0] 0.3137e-6 1.7421e-6]) < 1e-6}
} -result 1

test drift-ramp {a ramp of 2 mV/us reads its slope times the window} -body {
    format %.4f [expr {1e3 * [wave::level_drift [level_rows 2e3] 0.3137e-6 1.7421e-6]}]
} -result 2.8568

test drift-falling {a falling ramp reads negative} -body {
    format %.4f [expr {1e3 * [wave::level_drift [level_rows -2e3] 0.3137e-6 1.7421e-6 6]}]
} -result -2.8568

test drift-outside {a window past the last row fails} -body {
    wave::level_drift [level_rows 0.0] 1.0e-6 2.5e-6
} -returnCodes error -match glob -result {*outside the rows}

test drift-before {a window before the first row fails} -body {
    wave::level_drift [level_rows 0.0] -0.1e-6 1.0e-6
} -returnCodes error -match glob -result {*outside the rows}

test drift-short {a window shorter than its two spans fails} -body {
    wave::level_drift [level_rows 0.0] 0.5e-6 0.8e-6
} -returnCodes error -match glob -result {*shorter than two spans*}

test drift-garbled {a word among the samples fails} -body {
    wave::level_drift {{0 0.6} {1e-8 0.6} {2e-8 high} {3e-8 0.6}} 0 3e-8 1
} -returnCodes error -match glob -result {not a number*}

test drift-check-within {a drift inside the bound is returned} -body {
    format %.4f [expr {1e3 * [wave::check_drift [level_rows 2e3] 0.3137e-6 1.7421e-6 3e-3]}]
} -result 2.8568

test drift-check-over {a drift past the bound fails either way} -body {
    list [catch {wave::check_drift [level_rows 2e3] 0.3137e-6 1.7421e-6 2e-3}] \
        [catch {wave::check_drift [level_rows -2e3] 0.3137e-6 1.7421e-6 2e-3}] \
        [catch {wave::check_drift [level_rows -2e3] 0.3137e-6 1.7421e-6 3e-3}]
} -result {1 1 0}

test drift-check-bound {a bound that is not a voltage fails} -body {
    wave::check_drift [level_rows 0.0] 0.3137e-6 1.7421e-6 2mV
} -returnCodes error -match glob -result {not a bound*}

test level-change {a 1 kV/s ramp moves 1.25 mV over 30 cycles, ripple averaged out} -body {
    set period [expr {1 / 24e6}]
    format %.3f [expr {1e3 * [wave::level_change [ramp_rows 0.6 1e3 40] 1 [expr {10 * $period}] [expr {40 * $period}] $period]}]
} -result 1.208

test level-change-sign {a falling level gives a negative change} -body {
    set period [expr {1 / 24e6}]
    expr {[wave::level_change [ramp_rows 0.6 -1e3 40] 1 [expr {10 * $period}] [expr {40 * $period}] $period] < 0}
} -result 1

test level-change-short {a window under two periods fails} -body {
    set period [expr {1 / 24e6}]
    wave::level_change [ramp_rows 0.6 1e3 10] 1 0 $period $period
} -returnCodes error -match glob -result {*shorter than two periods*}

test level-change-garbled {a value that is not a number fails} -body {
    set period [expr {1 / 24e6}]
    set rows [ramp_rows 0.6 1e3 40]
    lset rows 1050 1 bad
    wave::level_change $rows 1 [expr {10 * $period}] [expr {40 * $period}] $period
} -returnCodes error -match glob -result {not a number*}

test drift-within {a drift inside the bound passes, of either sign} -body {
    list [wave::drift_within PC 1.5e-3 2e-3] [wave::drift_within PC -1.5e-3 2e-3]
} -result {1.5e-3 -1.5e-3}

test drift-within-past {a drift past the bound fails, of either sign} -body {
    list [catch {wave::drift_within PC 2.5e-3 2e-3} a] [catch {wave::drift_within PC -2.5e-3 2e-3} b] $b
} -result {1 1 {PC drifts by -2.5 mV over its window, past 2 mV}}

test drift-within-missing {no figure fails} -body {
    wave::drift_within PC "" 2e-3
} -returnCodes error -match glob -result {PC: no drift measured}

# rows {t v}: 0.4 V until t0, then a first-order step of 0.2 V with time
# constant tau, under a 10 mV ripple at 24 MHz
proc step_rows {t0 tau move cycles} {
    set rows {}
    set period [expr {1 / 24e6}]
    for {set i 0} {$i <= 100 * $cycles} {incr i} {
        set t [expr {$i * $period / 100.0}]
        set v [expr {$t < $t0 ? 0.4 : 0.4 + $move * (1.0 - exp(-($t - $t0) / $tau))}]
        lappend rows [list $t [expr {$v + 0.01 * sin(2 * 3.14159265358979 * $t / $period)}]]
    }
    return $rows
}

test step-time {a 1 us first-order step reads about 1 us} -body {
    set period [expr {1 / 24e6}]
    set t0 [expr {10 * $period}]
    set tau [wave::step_time [step_rows $t0 1e-6 0.2 250] 1 $t0 [expr {250 * $period}] $period]
    expr {abs($tau / 1e-6 - 1.0) < 0.03}
} -result 1

test step-time-falling {a falling step reads the same time} -body {
    set period [expr {1 / 24e6}]
    set t0 [expr {10 * $period}]
    set tau [wave::step_time [step_rows $t0 0.5e-6 -0.2 250] 1 $t0 [expr {250 * $period}] $period]
    expr {abs($tau / 0.5e-6 - 1.0) < 0.03}
} -result 1

test step-time-flat {no move gives zero} -body {
    set period [expr {1 / 24e6}]
    wave::step_time [step_rows 0 1e-6 0.0 50] 1 [expr {10 * $period}] [expr {50 * $period}] $period
} -result 0.0

test step-time-short {a window of one period fails} -body {
    set period [expr {1 / 24e6}]
    wave::step_time [step_rows 0 1e-6 0.2 50] 1 [expr {10 * $period}] [expr {11 * $period}] $period
} -returnCodes error -match glob -result {fewer than two periods*}

cleanupTests

# ---- clock settling after RDY ---------------------------------------------

# windows 2 us long, every 2 us from 1 us; the frequency 100 ppm high up to
# the window given, then at 24 MHz
proc settle_windows {outside count} {
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$i <= $outside ? 24e6 * (1 + 100e-6) : 24e6}]
        lappend rows [list [expr {1e-6 + 2e-6 * $i}] $f 0.25]
    }
    return $rows
}

test final-frequency {the mean of the windows in the last span} -body {
    set rows {{1e-6 24e6 0.2} {3e-6 24.0001e6 0.2} {5e-6 24.0003e6 0.2}}
    format %.1f [wave::final_frequency $rows 2.5e-6]
} -result 24000200.0

test final-frequency-short {one window in the span is not enough} -body {
    wave::final_frequency {{1e-6 24e6 0.2} {3e-6 24e6 0.2}} 1e-6
} -returnCodes error -match glob -result {fewer than two windows*}

test final-frequency-garbled {a garbled window fails} -body {
    wave::final_frequency {{1e-6 24e6 0.2} {3e-6 x 0.2}} 5e-6
} -returnCodes error -match glob -result {not a number*}

test clock-settle-known {the last window outside ends 40 us after RDY} -body {
    # window 20 spans 40 to 42 us; RDY at 2 us
    format %.2f [expr {1e6 * [wave::clock_settle [settle_windows 20 40] 2e-6 24e6 20 2e-6]}]
} -result 40.00

test clock-settle-band {a 100 ppm step is inside a band of 200 ppm} -body {
    wave::clock_settle [settle_windows 20 40] 2e-6 24e6 200 2e-6
} -result 0.0

test clock-settle-low {a clock 100 ppm low counts as outside too} -body {
    set rows [lmap row [settle_windows 10 40] {lset row 1 [expr {48e6 - [lindex $row 1]}]}]
    format %.2f [expr {1e6 * [wave::clock_settle $rows 2e-6 24e6 20 2e-6]}]
} -result 20.00

test clock-settle-open {a clock still outside at the end fails} -body {
    wave::clock_settle [settle_windows 50 40] 2e-6 24e6 20 2e-6
} -returnCodes error -match glob -result {*still outside*}

test clock-settle-none {no window after the reference fails} -body {
    wave::clock_settle [settle_windows 5 10] 1e-3 24e6 20 2e-6
} -returnCodes error -match glob -result {no frequency window*}
