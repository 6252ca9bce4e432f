# ---------------------------------------------------------------------------
# alcloop.tcl  --  loop gain of the amplitude regulation
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] model_params.tcl]

namespace eval alcloop {
    variable pi     3.14159265358979
    variable fdrive 24e6
    variable period [expr {1.0 / 24e6}]
}

# ---- checks on inputs -----------------------------------------------------

proc alcloop::numbers {values what} {
    if {[llength $values] == 0} { error "no $what" }
    foreach value $values {
        if {![string is double -strict $value]} { error "not a number in the $what: $value" }
    }
}

# The one row of numbers in a wrdata file of ncol columns.
proc alcloop::read_row {path ncol} {
    if {![file readable $path]} { error "no table $path" }
    set fh [open $path r]
    set lines [lmap line [split [string trim [read $fh]] \n] {string trim $line}]
    close $fh
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != $ncol} {
        error "$path: expected one row of $ncol columns"
    }
    set row [lindex $lines 0]
    alcloop::numbers $row "row of $path"
    return $row
}

# Rm of the motional arm in the board description.
proc alcloop::arm_resistance {path} {
    if {![file readable $path]} { error "no board description $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\s*rm\s+\S+\s+\S+\s+(\S+)\s*$} $text -> rm] || ![string is double -strict $rm] || $rm <= 0} {
        error "$path gives no arm resistance"
    }
    return $rm
}

# ---- bank, detector and squarer -------------------------------------------

# Series R and C on each node and a capacitance between the nodes that give
# the two-port admittance {y11 y12 y22} (each {re im}, y21 = y12) at 24 MHz.
# Returns a dict of the drive fixture's parameters.
proc alcloop::standin {y11 y12 y22} {
    variable pi
    variable fdrive
    alcloop::numbers [concat $y11 $y12 $y22] "admittances"
    set w [expr {2.0 * $pi * $fdrive}]
    set result [dict create cload_m [expr {-[lindex $y12 1] / $w}]]
    foreach node {xi xo} shunt [list [settled::add $y11 $y12] [settled::add $y22 $y12]] {
        lassign [settled::div {1.0 0.0} $shunt] r x
        if {$r <= 0 || $x >= 0} {
            error "the load on $node is not a lossy capacitance: [format {%.4g%+.4gj} {*}$shunt] S"
        }
        dict set result rload_$node $r
        dict set result cload_$node [expr {-1.0 / ($w * $x)}]
    }
    if {[dict get $result cload_m] < 0} { error "negative capacitance between the nodes" }
    return $result
}

# ---- cycles of a driven run -----------------------------------------------

# One row a cycle of a drive run whose rows are {t xi xo current ...}: the
# cycle's middle, XI's amplitude, the mean core current, and RN, the negative
# of the real part of (V(XI) - V(XO)) over the arm current at the fundamental.
# levels gives the drive as {tlevel first step count}.
proc alcloop::cycle_rows {rows levels} {
    variable fdrive
    variable period
    lassign $levels tlevel first step count
    alcloop::numbers [list $tlevel $first $step $count] "drive levels"
    set cycles [expr {int([lindex $rows end 0] / $period + 1e-6)}]
    if {$cycles < 2} { error "the run holds fewer than two cycles" }

    # each cycle's rows, with one row either side for the edges
    set chunks [lrepeat $cycles {}]
    set previous {}
    foreach row $rows {
        set k [expr {int([lindex $row 0] / $period)}]
        if {$k < $cycles} { lset chunks $k [concat [lindex $chunks $k] [list $row]] }
        if {$previous ne ""} {
            set kp [expr {int([lindex $previous 0] / $period)}]
            if {$kp != $k} {
                if {$kp < $cycles} { lset chunks $kp [concat [lindex $chunks $kp] [list $row]] }
                if {$k < $cycles} { lset chunks $k [linsert [lindex $chunks $k] 0 $previous] }
            }
        }
        set previous $row
    }

    set result {}
    for {set k 0} {$k < $cycles} {incr k} {
        set chunk [lindex $chunks $k]
        set t0 [expr {$k * $period}]
        set t1 [expr {$t0 + $period}]
        set level [expr {min(int(($t0 + 0.5 * $period) / $tlevel), $count - 1)}]
        set drive [expr {$first + $step * $level}]
        set xi [model::fundamental $chunk 1 $fdrive $t0 $t1]
        set xo [model::fundamental $chunk 2 $fdrive $t0 $t1]
        set z [settled::scale [settled::sub $xi $xo] [expr {1.0 / $drive}]]
        set current [wave::mean_between [lmap row $chunk {list [lindex $row 0] [lindex $row 3]}] $t0 $t1]
        lappend result [list [expr {$t0 + 0.5 * $period}] [model::magnitude $xi] $current [expr {-[lindex $z 0]}]]
    }
    return $result
}

# Mean of each column of the cycle rows with t0 < t < t1, as a list.
proc alcloop::mean_of {cycles t0 t1} {
    set sums {}
    set count 0
    foreach row $cycles {
        set t [lindex $row 0]
        if {$t <= $t0 || $t >= $t1} continue
        if {$count == 0} { set sums [lrepeat [llength $row] 0.0] }
        set sums [lmap sum $sums value $row {expr {$sum + $value}}]
        incr count
    }
    if {$count == 0} { error "no cycle between $t0 and $t1" }
    lmap sum $sums {expr {$sum / $count}}
}

# Fails when the mean of column col over (t - span, t) differs from that over
# the span before by more than bound.
proc alcloop::check_settled {cycles col t span bound} {
    set last [lindex [alcloop::mean_of $cycles [expr {$t - $span}] $t] $col]
    set before [lindex [alcloop::mean_of $cycles [expr {$t - 2.0 * $span}] [expr {$t - $span}]] $col]
    if {abs($last - $before) > $bound} {
        error [format "column %d moves by %.3g over %.3g s before %.4g s, more than %.3g" \
                   $col [expr {$last - $before}] $span $t $bound]
    }
    expr {$last - $before}
}

# ---- operating point ------------------------------------------------------

# Where RN falls to rm between two settled levels, each a list of values
# with RN last. Returns {values fraction}: every value interpolated to that
# point, and its position between the levels. A fraction outside 0 to 1
# means the levels do not bracket the point and the values are
# extrapolated. RN that does not fall from the first level to the second
# fails.
proc alcloop::crossing {low high rm} {
    alcloop::numbers [concat $low $high [list $rm]] "levels"
    if {[llength $low] != [llength $high] || [llength $low] < 2} {
        error "the levels must hold RN and the same values"
    }
    set r1 [lindex $low end]
    set r2 [lindex $high end]
    if {$r2 >= $r1} { error "RN does not fall from the first level to the second ($r1 to $r2 ohm)" }
    set k [expr {($r1 - $rm) / ($r1 - $r2)}]
    list [lmap x1 $low x2 $high {expr {$x1 + $k * ($x2 - $x1)}}] $k
}

# Next guess of the drive, as ln of the arm current, from every point
# {ln_drive rn} seen so far. With points on both sides of rm it interpolates
# between the nearest pair, kept 30% of the bracket away from its ends,
# because RN is far from straight across a wide bracket at code 0;
# with points on one side only it extrapolates from the two nearest rm, by
# at most limit (in ln) past the last.
proc alcloop::next_drive {points rm limit} {
    alcloop::numbers [concat {*}$points [list $rm $limit]] "points"
    if {[llength $points] < 2} { error "need two or more points" }
    set above {}
    set below {}
    foreach point $points {
        if {[llength $point] != 2} { error "expected points of ln drive and RN: $point" }
        if {[lindex $point 1] > $rm} { lappend above $point } else { lappend below $point }
    }
    set above [lsort -real -index 0 $above]
    set below [lsort -real -index 0 $below]
    if {[llength $above] > 0 && [llength $below] > 0} {
        lassign [lindex $above end] x1 r1
        lassign [lindex $below 0] x2 r2
        if {$x2 <= $x1} { error "RN does not fall steadily with the drive" }
        set x [expr {$x1 + ($x2 - $x1) * ($r1 - $rm) / ($r1 - $r2)}]
        set margin [expr {0.3 * ($x2 - $x1)}]
        return [expr {max($x1 + $margin, min($x2 - $margin, $x))}]
    }
    if {[llength $above] > 0} {
        lassign [lindex $above end-1] x1 r1
        lassign [lindex $above end] x2 r2
        set last $x2
        set step $limit
    } else {
        lassign [lindex $below 0] x1 r1
        lassign [lindex $below 1] x2 r2
        set last $x1
        set step [expr {-$limit}]
    }
    if {$r1 == $r2 || ($r2 - $r1) / ($x2 - $x1) >= 0} { return [expr {$last + $step}] }
    set x [expr {$x1 + ($x2 - $x1) * ($r1 - $rm) / ($r1 - $r2)}]
    expr {max($last - $limit, min($last + $limit, $x))}
}

# ---- step response --------------------------------------------------------

# Normalised step response of column col of the cycle rows to a step at
# tstep: rows {t y} for t > tstep, y going from 0 before the step to 1 at
# the end. The level before is the mean of the cycles in (tstep - span,
# tstep), the level after that of the last span. Returns {rows before after}.
proc alcloop::step_response {cycles col tstep span} {
    set end [lindex $cycles end 0]
    set before [lindex [alcloop::mean_of $cycles [expr {$tstep - $span}] $tstep] $col]
    set after [lindex [alcloop::mean_of $cycles [expr {$end - $span}] [expr {$end + $span}]] $col]
    if {$after == $before} { error "column $col does not move at the step" }
    set rows {}
    foreach row $cycles {
        set t [lindex $row 0]
        if {$t <= $tstep} continue
        lappend rows [list [expr {$t - $tstep}] [expr {([lindex $row $col] - $before) / ($after - $before)}]]
    }
    if {[llength $rows] < 10} { error "fewer than ten cycles after the step" }
    list $rows $before $after
}

# H(jw) of a normalised step response {t y}, sampled at even steps from half
# a step after the input step: 1 + jw times the integral of (y - 1) e^-jwt,
# each sample standing for its own step. The response is taken as settled
# after the last sample. Returns {re im}.
proc alcloop::response {rows w} {
    if {[llength $rows] < 2} { error "the step response has fewer than two samples" }
    set h [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$h <= 0} { error "the samples of the step response do not rise in time" }
    set re 0.0
    set im 0.0
    foreach row $rows {
        lassign $row t y
        alcloop::numbers [list $t $y] "step response"
        set e [expr {$y - 1.0}]
        set re [expr {$re + $e * cos($w * $t) * $h}]
        set im [expr {$im - $e * sin($w * $t) * $h}]
    }

    # the sample at h/2 stands for (0, h), so the integral covers t from 0
    list [expr {1.0 - $w * $im}] [expr {$w * $re}]
}

# Crossover {f_hz pm_deg} of L(jw) = k H(jw) / jw, H from a normalised step
# response. |L| must fall through 1 once between k/100 and 100 k.
proc alcloop::margin {k rows} {
    variable pi
    alcloop::numbers [list $k] "loop gain"
    if {$k <= 0} { error "the loop gain $k 1/s is not positive, so the loop does not regulate" }
    set gain [list apply {{k rows w} {
        expr {$k * [model::magnitude [alcloop::response $rows $w]] / $w}
    }}]
    set low [expr {$k / 100.0}]
    set high [expr {$k * 100.0}]
    if {[{*}$gain $k $rows $low] <= 1.0 || [{*}$gain $k $rows $high] >= 1.0} {
        error "the loop gain does not cross unity between [format %.3g $low] and [format %.3g $high] rad/s"
    }
    for {set i 0} {$i < 60} {incr i} {
        set w [expr {sqrt($low * $high)}]
        if {[{*}$gain $k $rows $w] > 1.0} { set low $w } else { set high $w }
    }
    lassign [alcloop::response $rows $w] re im
    list [expr {$w / (2.0 * $pi)}] [expr {90.0 + 180.0 / $pi * atan2($im, $re)}]
}

# Sum of weights times the history, newest first, over the shorter list.
proc alcloop::convolve {weights history} {
    set count [expr {min([llength $weights], [llength $history]) - 1}]
    set sum 0.0
    foreach g [lrange $weights 0 $count] x [lrange $history 0 $count] {
        set sum [expr {$sum + $g * $x}]
    }
    return $sum
}

# Largest swing past zero of the loop's own return from a unit error, x' =
# -k (h * x) with x = 1 and the regulator at rest at t = 0, h being the
# impulse response behind a normalised step response {t y}. This is the
# overshoot that an envelope kick should show, as a fraction.
proc alcloop::kick_overshoot {k rows {span 40}} {
    alcloop::numbers [list $k $span] "loop gain and span"
    if {$k <= 0} { error "the loop gain $k 1/s is not positive, so the loop does not regulate" }
    if {[llength $rows] < 2} { error "the step response has fewer than two samples" }
    set h [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    set weights {}
    set previous 0.0
    foreach row $rows {
        alcloop::numbers $row "step response"
        lappend weights [expr {[lindex $row 1] - $previous}]
        set previous [lindex $row 1]
    }
    set steps [expr {int($span / ($k * $h)) + 1}]
    set history [list 1.0]
    set lowest 0.0
    set r [alcloop::convolve $weights $history]
    for {set n 0} {$n < $steps} {incr n} {

        # Heun's step, the regulator's output taken again at the predicted x
        set x [lindex $history 0]
        set guess [expr {$x - $k * $h * $r}]
        set ahead [alcloop::convolve $weights [linsert $history 0 $guess]]
        set x [expr {$x - 0.5 * $k * $h * ($r + $ahead)}]
        set history [lrange [linsert $history 0 $x] 0 [expr {[llength $weights] - 1}]]
        set r [alcloop::convolve $weights $history]
        if {-$x > $lowest} { set lowest [expr {-$x}] }
    }
    return $lowest
}

# ---- worst case -----------------------------------------------------------

# The lowest of the values of a dict key -> value, as {key value}.
proc alcloop::lowest {values} {
    if {[dict size $values] == 0} { error "no values to compare" }
    set found {}
    dict for {key value} $values {
        alcloop::numbers [list $value] "values"
        if {$found eq "" || $value < [lindex $found 1]} { set found [list $key $value] }
    }
    return $found
}

# ---- envelope of a long run -----------------------------------------------

# One row a cycle {t amplitude current pc} from a wrdata file of rows
# {t xi t current t pc}, streamed so that a long run need not be held in
# memory. The amplitude is half the peak-to-peak of the cycle.
proc alcloop::envelope {path} {
    variable period
    if {![file readable $path]} { error "no wave $path" }
    set fh [open $path r]
    set result {}
    set cycle 0
    set high -1e99
    set low 1e99
    set sum_i 0.0
    set sum_pc 0.0
    set count 0
    set line_number 0
    while {[gets $fh line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 6} {
            close $fh
            error "$path line $line_number: expected 6 columns"
        }
        lassign $fields t xi - current - pc
        foreach value [list $t $xi $current $pc] {
            if {![string is double -strict $value]} {
                close $fh
                error "$path line $line_number: not a number"
            }
        }
        set k [expr {int($t / $period)}]
        if {$k > $cycle} {
            if {$count > 0} {
                lappend result [list [expr {($cycle + 0.5) * $period}] [expr {0.5 * ($high - $low)}] \
                                    [expr {$sum_i / $count}] [expr {$sum_pc / $count}]]
            }
            set cycle $k
            set high -1e99
            set low 1e99
            set sum_i 0.0
            set sum_pc 0.0
            set count 0
        }
        if {$xi > $high} { set high $xi }
        if {$xi < $low} { set low $xi }
        set sum_i [expr {$sum_i + $current}]
        set sum_pc [expr {$sum_pc + $pc}]
        incr count
    }
    close $fh
    if {[llength $result] < 10} { error "$path holds fewer than ten cycles" }
    return $result
}

# Figures of the envelope's return after a kick that ends at tend: a dict of
# before (the amplitude over span before tkick), peak, final (over the last
# span), overshoot_pct (the swing past final against the excursion from
# peak to final) and settle_s (from tkick until it stays within band of the
# excursion around final). The envelope must hold inside the band for a span
# before the final one.
proc alcloop::kick_figures {rows tkick tend span band} {
    alcloop::numbers [list $tkick $tend $span $band] "kick times"
    set last [lindex $rows end 0]
    if {$tend >= $last - $span} { error "the run ends before the kick has been followed" }
    set before [lindex [alcloop::mean_of $rows [expr {$tkick - $span}] $tkick] 1]
    set final [lindex [alcloop::mean_of $rows [expr {$last - $span}] [expr {$last + $span}]] 1]
    set peak {}
    foreach row $rows {
        lassign $row t a
        if {$t < $tkick} continue
        if {$peak eq "" || abs($a - $final) > abs($peak - $final)} { set peak $a }
    }
    set excursion [expr {$peak - $final}]
    if {$excursion == 0} { error "the kick does not move the envelope" }
    set beyond 0.0
    set settled $tkick
    set seen 0
    foreach row $rows {
        lassign $row t a
        if {$t < $tkick} continue
        if {$a == $peak} { set seen 1 }
        set offset [expr {($a - $final) / $excursion}]
        if {$seen && -$offset > $beyond} { set beyond [expr {-$offset}] }
        if {abs($offset) > $band} { set settled $t }
    }
    if {$settled >= $last - 2.0 * $span} { error "the envelope does not settle within the run" }
    dict create before $before peak $peak final $final overshoot_pct [expr {100.0 * $beyond}] \
        settle_s [expr {$settled - $tkick}]
}
