# ---------------------------------------------------------------------------
# wave.tcl  --  figures from transient waveforms
# ---------------------------------------------------------------------------

namespace eval wave {
    variable pi     3.14159265358979
    variable period [expr {1.0 / 24e6}]
}

# Times where column col crosses level, rising (dir 1) or falling (dir -1).
proc wave::crossings {rows col level dir} {
    set times {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set v [lindex $row $col]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($dir > 0 && $v0 < $level && $v >= $level) ||
                ($dir < 0 && $v0 > $level && $v <= $level)} {
                lappend times [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
            }
        }
        set previous [list $t $v]
    }
    return $times
}

# First time column col crosses level in direction dir, or an error.
proc wave::first_crossing {rows col level dir} {
    set times [wave::crossings $rows $col $level $dir]
    if {[llength $times] == 0} { error "column $col never crosses $level" }
    return [lindex $times 0]
}

# Half the peak-to-peak of column col over the span (t0, t1].
proc wave::amplitude {rows col t0 t1} {
    set high -1e99
    set low 1e99
    set count 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t <= $t0 || $t > $t1} continue
        set v [lindex $row $col]
        if {$v > $high} { set high $v }
        if {$v < $low} { set low $v }
        incr count
    }
    if {$count < 4} { error "too few points between $t0 and $t1" }
    return [expr {($high - $low) / 2.0}]
}

# Rising edges in (t0, t1].
proc wave::count_edges {edges t0 t1} {
    set count 0
    foreach t $edges {
        if {$t > $t0 && $t <= $t1} { incr count }
    }
    return $count
}

# Farthest any cycle's high or low stays from its rail, in % of vdd.
# Cycles run from one rising edge to the next, inside (t0, t1].
proc wave::rail_gap {rows col vdd edges t0 t1} {
    set cycles {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$start >= $t0 && $stop <= $t1} { lappend cycles [list $start $stop] }
    }
    if {[llength $cycles] == 0} { error "no whole clock cycle between $t0 and $t1" }
    set worst 0.0
    foreach cycle $cycles {
        lassign $cycle start stop
        set high -1e99
        set low 1e99
        foreach row $rows {
            set t [lindex $row 0]
            if {$t < $start || $t > $stop} continue
            set v [lindex $row $col]
            if {$v > $high} { set high $v }
            if {$v < $low} { set low $v }
        }
        foreach gap [list [expr {$vdd - $high}] $low] {
            if {$gap > $worst} { set worst $gap }
        }
    }
    return [expr {100.0 * $worst / $vdd}]
}

# Time after which column col stays within band (a fraction) of final.
proc wave::settle {rows col final band} {
    set limit [expr {abs($final) * $band}]
    set last {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set outside [expr {abs([lindex $row $col] - $final) > $limit}]
        if {$outside} {
            set last $t
        } elseif {$previous ne "" && [lindex $previous 1]} {
            set last $t
        }
        set previous [list $t $outside]
    }
    if {$last eq ""} { error "column $col never leaves the band, so no settling is seen" }
    if {$last == [lindex $rows end 0]} { error "column $col does not settle" }
    return $last
}

# Mean of column col from time t0 on.
proc wave::mean_after {rows col t0} {
    set sum 0.0
    set count 0
    foreach row $rows {
        if {[lindex $row 0] >= $t0} {
            set sum [expr {$sum + [lindex $row $col]}]
            incr count
        }
    }
    if {$count == 0} { error "no points after $t0" }
    return [expr {$sum / $count}]
}

# Envelope growth rate (1/s) of column col, from the amplitude over the cycle
# after t0 to the one before t1, with its mean amplitude and the rate's error
# bound: {rate amplitude noise}. Each amplitude comes from sampled peaks, which
# read low by up to 1 - cos(pi / n) at n points a cycle.
proc wave::envelope_rate {rows col period t0 t1} {
    variable pi
    set first [wave::amplitude $rows $col $t0 [expr {$t0 + $period}]]
    set last [wave::amplitude $rows $col [expr {$t1 - $period}] $t1]
    set points 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t > $t0 && $t <= $t0 + $period} { incr points }
    }
    set span [expr {$t1 - $t0 - $period}]
    set rate [expr {log($last / $first) / $span}]
    set noise [expr {-log(cos($pi / $points)) / $span}]
    return [list $rate [expr {0.5 * ($first + $last)}] $noise]
}

# The x at which the rate crosses zero between two points {x rate noise}, on
# a straight line. Rates of one sign have no crossing, and rates that differ
# by no more than their noise together leave it undefined.
proc wave::zero_between {first second} {
    foreach point [list $first $second] {
        if {[llength $point] != 3} { error "expected a point of x, rate and noise: $point" }
        foreach value $point {
            if {![string is double -strict $value]} { error "not a number in the point: $point" }
        }
        if {[lindex $point 2] < 0} { error "a negative rate noise: $point" }
    }
    lassign $first x1 r1 e1
    lassign $second x2 r2 e2
    if {$r1 * $r2 > 0} { error "the growth rates $r1 and $r2 1/s do not bracket zero" }
    if {abs($r1 - $r2) <= $e1 + $e2} {
        error "the growth rates $r1 and $r2 1/s are flat within their noise of $e1 and $e2 1/s"
    }
    expr {$x1 + ($x2 - $x1) * $r1 / ($r1 - $r2)}
}

# Amplitude where the growth rate crosses zero, interpolated between the
# points {rate amplitude noise} taken in order of amplitude.
proc wave::zero_growth {pairs} {
    if {[llength $pairs] < 2} { error "need two or more presets" }
    set rates {}
    set noise 0.0
    foreach pair $pairs {
        if {[llength $pair] != 3} { error "expected a preset of rate, amplitude and noise: $pair" }
        lappend rates [lindex $pair 0]
        set noise [expr {max($noise, [lindex $pair 2])}]
    }
    if {[tcl::mathfunc::max {*}$rates] - [tcl::mathfunc::min {*}$rates] <= 2.0 * $noise} {
        error "the growth rates are flat: $rates 1/s"
    }
    set pairs [lsort -real -index 1 $pairs]
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        lassign $a ra aa ea
        lassign $b rb ab eb
        if {$ra > 0 && $rb <= 0} {
            return [wave::zero_between [list $aa $ra $ea] [list $ab $rb $eb]]
        }
    }
    error "the envelope does not change from growth to decay between the presets: $rates 1/s"
}

# Oscillator cycles in (t0, t1], from the elapsed time and the median period
# of the rising edges there, so that edges missed while the clock is small
# do not lower the count.
proc wave::cycles {edges t0 t1} {
    set periods {}
    set previous {}
    foreach t $edges {
        if {$t <= $t0 || $t > $t1} continue
        if {$previous ne ""} { lappend periods [expr {$t - $previous}] }
        set previous $t
    }
    if {[llength $periods] < 3} { error "too few clock edges between $t0 and $t1" }
    set periods [lsort -real $periods]
    set middle [expr {[llength $periods] / 2}]
    if {[llength $periods] % 2} {
        set period [lindex $periods $middle]
    } else {
        set period [expr {0.5 * ([lindex $periods [expr {$middle - 1}]] + [lindex $periods $middle])}]
    }
    return [expr {($t1 - $t0) / $period}]
}

# Thermometer code at time t: how many of the columns cols stand above level
# in the first row at or after t.
proc wave::code_at {rows cols t level} {
    foreach row $rows {
        if {[lindex $row 0] < $t} continue
        set code 0
        foreach col $cols {
            if {[lindex $row $col] > $level} { incr code }
        }
        return $code
    }
    error "no point at or after $t"
}

# Clock frequency and XI amplitude in windows of the given length, streamed
# from a wrdata file of rows {t clk t xi}, so that long runs need not be held
# in memory. The frequency is the least-squares slope of the rising-edge
# times against their count, which averages the interpolation error of each
# edge. Returns rows {t_mid f amplitude}.
proc wave::windows {path window level} {
    lmap scanned [wave::scan_windows $path $window $level 4] {
        lassign $scanned start edges high low
        wave::window_row $start $window $edges $high $low
    }
}

# Windows of a wrdata file of rows {t clk t xi ...}, ncol columns in all,
# streamed: for each window {start edges high low means}, edges being the
# rising crossings of level by CLK, high and low XI's extremes, and means
# those of the columns after XI.
proc wave::scan_windows {path window level ncol} {
    set extra [expr {($ncol - 4) / 2}]
    set fh [open $path r]
    set result {}
    set start {}
    set previous {}
    set edges {}
    set high -1e99
    set low 1e99
    set sums [lrepeat $extra 0.0]
    set count 0
    set line_number 0
    while {[gets $fh line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncol} {
            close $fh
            error "$path line $line_number: expected $ncol columns"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                close $fh
                error "$path line $line_number: not a number"
            }
        }
        lassign $fields t clk - xi
        if {$start eq ""} { set start $t }
        if {$t > $start + $window} {
            lappend result [list $start $edges $high $low [lmap sum $sums {expr {$sum / $count}}]]
            set start [expr {$start + $window}]
            set edges {}
            set high -1e99
            set low 1e99
            set sums [lrepeat $extra 0.0]
            set count 0
        }
        if {$previous ne ""} {
            lassign $previous tp cp
            if {$cp < $level && $clk >= $level} {
                lappend edges [expr {$tp + ($level - $cp) / ($clk - $cp) * ($t - $tp)}]
            }
        }
        if {$xi > $high} { set high $xi }
        if {$xi < $low} { set low $xi }
        for {set k 0} {$k < $extra} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + [lindex $fields [expr {5 + 2 * $k}]]}]
        }
        incr count
        set previous [list $t $clk]
    }
    close $fh
    if {[llength $result] == 0} { error "$path holds less than one window" }
    return $result
}

proc wave::window_row {start window edges high low} {
    set n [llength $edges]
    if {$n < 10} { error "fewer than 10 clock edges in the window at $start" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set i 0
    foreach t $edges {
        set y [expr {$t - [lindex $edges 0]}]
        set sx [expr {$sx + $i}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $i * $i}]
        set sxy [expr {$sxy + $i * $y}]
        incr i
    }
    set period [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    list [expr {$start + 0.5 * $window}] [expr {1.0 / $period}] [expr {0.5 * ($high - $low)}]
}

# One row a microsecond from a wrdata file of the long start bench, rows
# {t xi t clk t rdy t line ...} with the bank lines 0, 4, ..., 40: XI's
# amplitude, the code that the highest line on implies (at least), and RDY.
# Writes them to out and returns the time RDY first rose, or "" if never.
proc wave::start_record {path out vdd} {
    set lines {0 4 8 12 16 20 24 28 32 36 40}
    set half [expr {$vdd / 2.0}]
    set fh [open $path r]
    set record [open $out w]
    puts $record "# time_s amplitude_v code_at_least rdy"
    set start 0.0
    set high -1e99
    set low 1e99
    set code 0
    set rdy 0
    set rdy_at ""
    set line_number 0
    while {[gets $fh line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 28} {
            close $fh
            close $record
            error "$path line $line_number: expected 28 columns"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                close $fh
                close $record
                error "$path line $line_number: not a number"
            }
        }
        set t [lindex $fields 0]
        if {$t > $start + 1e-6} {
            puts $record [format "%.4e %.5f %d %d" [expr {$start + 0.5e-6}] [expr {0.5 * ($high - $low)}] $code $rdy]
            set start [expr {$start + 1e-6}]
            set high -1e99
            set low 1e99
        }
        set xi [lindex $fields 1]
        if {$xi > $high} { set high $xi }
        if {$xi < $low} { set low $xi }
        set code 0
        foreach index $lines position {7 9 11 13 15 17 19 21 23 25 27} {
            if {[lindex $fields $position] > $half} { set code [expr {$index + 1}] }
        }
        set rdy [expr {[lindex $fields 5] > $half}]
        if {$rdy && $rdy_at eq ""} { set rdy_at $t }
    }
    close $fh
    close $record
    if {$start == 0.0} { error "$path holds less than a microsecond" }
    return $rdy_at
}

# ---- level drift ----------------------------------------------------------

# Mean of rows {t v} over [ta, tb], the samples joined by straight lines.
proc wave::mean_between {rows ta tb} {
    set sum 0.0
    set covered 0.0
    set previous {}
    foreach row $rows {
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous tp vp
            set a [expr {max($tp, $ta)}]
            set b [expr {min($t, $tb)}]
            if {$b > $a} {
                set slope [expr {($v - $vp) / ($t - $tp)}]
                set va [expr {$vp + $slope * ($a - $tp)}]
                set vb [expr {$vp + $slope * ($b - $tp)}]
                set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
                set covered [expr {$covered + $b - $a}]
            }
        }
        set previous [list $t $v]
    }
    if {abs($covered - ($tb - $ta)) > 1e-9 * ($tb - $ta)} { error "the rows do not cover $ta to $tb" }
    expr {$sum / ($tb - $ta)}
}

# Change of the cycle-averaged level of rows {t v} over the window [t0, t1].
# The level is averaged over the first and the last few whole periods of
# 24 MHz, so the ripple cancels. The change between the two averages is
# scaled from their centres to the whole window, so a steady ramp reads its
# slope times the window.
proc wave::level_drift {rows t0 t1 {cycles 4}} {
    variable period
    if {![string is integer -strict $cycles] || $cycles < 1} { error "not a cycle count: $cycles" }
    foreach value [list $t0 $t1] {
        if {![string is double -strict $value]} { error "not a time: $value" }
    }
    if {[llength $rows] < 2} { error "fewer than two rows" }
    set previous ""
    foreach row $rows {
        if {[llength $row] != 2} { error "expected rows of t and v: $row" }
        foreach value $row {
            if {![string is double -strict $value]} { error "not a number in row: $row" }
        }
        if {$previous ne "" && [lindex $row 0] <= $previous} { error "time does not rise at [lindex $row 0]" }
        set previous [lindex $row 0]
    }
    if {$t0 < [lindex $rows 0 0] || $t1 > [lindex $rows end 0]} {
        error "the window $t0 to $t1 lies outside the rows"
    }
    set span [expr {$cycles * $period}]
    if {$t1 - $t0 < 2.0 * $span} { error "the window is shorter than two spans of $cycles cycles" }

    set first [wave::mean_between $rows $t0 [expr {$t0 + $span}]]
    set last [wave::mean_between $rows [expr {$t1 - $span}] $t1]
    expr {($last - $first) * ($t1 - $t0) / ($t1 - $t0 - $span)}
}

# The level drift over the window, or an error when it exceeds bound (V)
# either way.
proc wave::check_drift {rows t0 t1 bound {cycles 4}} {
    if {![string is double -strict $bound] || $bound <= 0} { error "not a bound in volts: $bound" }
    set drift [wave::level_drift $rows $t0 $t1 $cycles]
    if {abs($drift) > $bound} {
        error [format "the level drifts by %.3g V over the window, more than %.3g V" $drift $bound]
    }
    return $drift
}

# ---- clock settling after RDY ---------------------------------------------

# Final frequency: the mean over the windows {t_mid f amplitude} whose middle
# lies in the last span of the record.
proc wave::final_frequency {windows span} {
    if {![string is double -strict $span] || $span <= 0} { error "not a span: $span" }
    if {[llength $windows] == 0} { error "no frequency windows" }
    set end [lindex $windows end 0]
    set sum 0.0
    set count 0
    foreach row $windows {
        if {[llength $row] != 3} { error "expected windows of t, f and amplitude: $row" }
        lassign $row t f
        if {![string is double -strict $t] || ![string is double -strict $f]} { error "not a number in window: $row" }
        if {$t >= $end - $span} {
            set sum [expr {$sum + $f}]
            incr count
        }
    }
    if {$count < 2} { error "fewer than two windows in the last [expr {1e6 * $span}] us" }
    return [expr {$sum / $count}]
}

# Time from t_ref to the end of the last window of the given length whose
# frequency is more than ppm away from final. Zero when every window after
# t_ref is inside; an error when the last window is still outside.
proc wave::clock_settle {windows t_ref final ppm window} {
    foreach value [list $t_ref $final $ppm $window] {
        if {![string is double -strict $value]} { error "not a number: $value" }
    }
    if {$final <= 0 || $ppm <= 0 || $window <= 0} { error "final, ppm and window must be positive" }
    set last ""
    set seen 0
    foreach row $windows {
        lassign $row t f
        if {$t - 0.5 * $window < $t_ref} continue
        incr seen
        if {abs($f / $final - 1.0) * 1e6 > $ppm} { set last [expr {$t + 0.5 * $window}] }
    }
    if {$seen == 0} { error "no frequency window after [expr {1e6 * $t_ref}] us" }
    if {$last eq ""} { return 0.0 }
    if {$last >= [lindex $windows end 0]} { error "the clock is still outside $ppm ppm at the end of the record" }
    return [expr {$last - $t_ref}]
}

# ---- settling of a long start ---------------------------------------------

# Windows of a wrdata file of rows {t clk t xi t pc t icore}, streamed:
# clock frequency as in wave::windows (empty where the window holds fewer
# than 10 rising edges), XI's amplitude, and the means of PC and the core
# current. Returns rows {t_mid f amplitude pc icore}.
proc wave::settle_windows {path window level} {
    lmap scanned [wave::scan_windows $path $window $level 8] {
        lassign $scanned start edges high low means
        set f ""
        if {[llength $edges] >= 10} {
            set f [lindex [wave::window_row $start $window $edges $high $low] 1]
        }
        concat [list [expr {$start + 0.5 * $window}] $f [expr {0.5 * ($high - $low)}]] $means
    }
}

# Start-up from rows {t_mid f amplitude pc ...} of windows of the given
# length: the end of the last window that is unclocked or outside band (a
# fraction) of the final frequency. The final frequency is the last
# window's, which is taken only if PC's mean moved by no more than pc_step
# (V) over each of the windows that span the last hold seconds, and the
# clock must then have stayed inside the band for hold seconds. Returns a
# dict {startup final pc inside}.
proc wave::settled_clock {rows window band pc_step hold} {
    set count [llength $rows]
    set tail [expr {int(ceil($hold / $window - 1e-9))}]
    if {$count < $tail + 2} { error "fewer windows than the hold needs" }
    foreach row $rows {
        if {[llength $row] < 4} { error "a window row without PC: $row" }
    }
    set final [lindex $rows end 1]
    if {$final eq ""} { error "the clock does not run in the last window" }
    set tail_rows [lrange $rows end-$tail end]
    foreach a [lrange $tail_rows 0 end-1] b [lrange $tail_rows 1 end] {
        set step [expr {abs([lindex $b 3] - [lindex $a 3])}]
        if {$step > $pc_step} {
            error [format "PC still moves by %.3g mV a window at %.1f us" \
                       [expr {1e3 * $step}] [expr {1e6 * [lindex $b 0]}]]
        }
    }
    set startup ""
    foreach row $rows {
        lassign $row t f
        if {$f eq "" || abs($f - $final) > $band * $final} {
            set startup [expr {$t + 0.5 * $window}]
        }
    }
    if {$startup eq ""} { error "the clock is inside the band from the first window, so no start is seen" }
    set end [expr {[lindex $rows end 0] + 0.5 * $window}]
    set inside [expr {$end - $startup}]
    if {$inside < $hold - 1e-12} {
        error [format "the clock is inside the band for only %.1f us at the end of the run" [expr {1e6 * $inside}]]
    }
    dict create startup $startup final $final pc [lindex $rows end 3] inside $inside
}

# ---- PC drift and step time ----------------------------------------------

# Mean of column col over the whole period from t0, from the points inside it.
proc wave::cycle_mean {rows col t0 period} {
    set sum 0.0
    set count 0
    set t1 [expr {$t0 + $period}]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t0} continue
        if {$t >= $t1} break
        set value [lindex $row $col]
        if {![string is double -strict $value]} { error "not a number: $value" }
        set sum [expr {$sum + $value}]
        incr count
    }
    if {$count < 4} { error "too few points in the cycle at $t0" }
    expr {$sum / $count}
}

# Change of the cycle-averaged level of column col from the first whole
# period after t0 to the last one before t1.
proc wave::level_change {rows col t0 t1 period} {
    if {$t1 - $t0 < 2.0 * $period} { error "a window shorter than two periods" }
    expr {[wave::cycle_mean $rows $col [expr {$t1 - $period}] $period]
          - [wave::cycle_mean $rows $col $t0 $period]}
}

# The change itself, or an error naming what moved by more than bound.
proc wave::drift_within {name change bound} {
    if {![string is double -strict $change]} { error "$name: no drift measured" }
    if {abs($change) > $bound} {
        error [format "%s drifts by %.3g mV over its window, past %.3g mV" \
                   $name [expr {1e3 * $change}] [expr {1e3 * $bound}]]
    }
    return $change
}

# Means of column col over consecutive whole periods from t0 up to t1, in
# one pass.
proc wave::cycle_means {rows col t0 t1 period} {
    set count [expr {int(floor(($t1 - $t0) / $period + 1e-6))}]
    if {$count < 1} { error "no whole period between $t0 and $t1" }
    set sums [lrepeat $count 0.0]
    set counts [lrepeat $count 0]
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t0} continue
        set k [expr {int(floor(($t - $t0) / $period))}]
        if {$k >= $count} break
        set value [lindex $row $col]
        if {![string is double -strict $value]} { error "not a number: $value" }
        lset sums $k [expr {[lindex $sums $k] + $value}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    lmap sum $sums n $counts {
        if {$n < 4} { error "too few points in a cycle after $t0" }
        expr {$sum / $n}
    }
}

# Time after t0 at which the cycle-averaged level of column col has made
# 63% of its move from the period before t0 to the last period before t1,
# taken between cycle centres. A move under floor gives 0.
proc wave::step_time {rows col t0 t1 period {floor 1e-3}} {
    set means [wave::cycle_means $rows $col [expr {$t0 - $period}] $t1 $period]
    if {[llength $means] < 3} { error "fewer than two periods after the step" }
    set before [lindex $means 0]
    set move [expr {[lindex $means end] - $before}]
    if {abs($move) < $floor} { return 0.0 }
    set target [expr {$before + (1.0 - exp(-1.0)) * $move}]
    set previous_t [expr {-0.5 * $period}]
    set previous $before
    set centre [expr {0.5 * $period}]
    foreach level [lrange $means 1 end] {
        if {($level - $target) * $move >= 0} {
            return [expr {$previous_t + ($centre - $previous_t) * ($target - $previous) / ($level - $previous)}]
        }
        set previous_t $centre
        set previous $level
        set centre [expr {$centre + $period}]
    }
    error "column $col never makes 63% of its move"
}
