# ---------------------------------------------------------------------------
# cisvel_trim.tcl  --  production trim code from one frequency
# ---------------------------------------------------------------------------

namespace eval trim {
    # crystal tolerance and MIM spread that the measurement is split between
    variable crystal_ppm 30.0
    variable cap_spread  0.10
    variable keys        {fs_hz cm_f c_board_f target_hz nom_code}
}

# ---- table ----------------------------------------------------------------

# Reads the committed table. Returns a dict of the header keys and freqs,
# the settled frequency of codes 0, 1, ... in order. The anchors of the
# large-signal load (large_code_N, large_f_N) may be left out, but each
# comes as a pair. Anything else fails.
proc trim::read_table {path} {
    variable keys
    if {![file readable $path]} { error "no trim table $path" }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh

    set table [dict create]
    set freqs {}
    set columns 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]} {
            if {$key ni $keys && ![regexp {^large_(code|f)_[1-9]$} $key]} {
                error "$path:$number: unknown key $key"
            }
            if {![string is double -strict $value]} { error "$path:$number: not a number: $value" }
            dict set table $key $value
            continue
        }
        if {$line eq "code,f_hz,ppm"} {
            set columns 1
            continue
        }
        set fields [split $line ,]
        if {!$columns || [llength $fields] != 3} { error "$path:$number: unreadable line: $line" }
        lassign $fields code f ppm
        if {![string is integer -strict $code] || ![string is double -strict $f]
            || ![string is double -strict $ppm]} {
            error "$path:$number: not a number in: $line"
        }
        if {$code != [llength $freqs]} { error "$path:$number: code $code out of order" }
        lappend freqs $f
        dict set table ppm_$code $ppm
    }

    foreach key $keys {
        if {![dict exists $table $key]} { error "$path: no $key" }
    }
    for {set n 1} {$n <= 9} {incr n} {
        if {[dict exists $table large_code_$n] != [dict exists $table large_f_$n]} {
            error "$path: large_code_$n and large_f_$n come as a pair"
        }
    }
    if {[llength $freqs] != 64} { error "$path: [llength $freqs] codes, not 64" }
    set nom [dict get $table nom_code]
    if {![string is integer -strict $nom] || $nom < 0 || $nom > 63} {
        error "$path: nominal code $nom out of range"
    }

    # the ppm column must agree with the frequencies, the load with the board
    set target [dict get $table target_hz]
    set fs [dict get $table fs_hz]
    set code 0
    foreach f $freqs {
        set ppm [dict get $table ppm_$code]
        if {abs(($f / $target - 1.0) * 1e6 - $ppm) > 0.01} {
            error "$path: code $code: $ppm ppm does not match $f Hz"
        }
        if {$f <= $fs || [trim::ceff $table $f] <= [dict get $table c_board_f]} {
            error "$path: code $code: $f Hz is not a pulled frequency"
        }
        dict unset table ppm_$code
        incr code
    }
    dict set table freqs $freqs
    return $table
}

# Anchors {code load ...} of the large-signal load, in the table's order.
proc trim::large_anchors {table} {
    set anchors {}
    for {set n 1} {[dict exists $table large_code_$n]} {incr n} {
        lappend anchors [dict get $table large_code_$n] [dict get $table large_f_$n]
    }
    if {[llength $anchors] < 4} { error "the trim table has fewer than two large-signal anchors" }
    return $anchors
}

# ---- pulling --------------------------------------------------------------

# Load capacitance that pulls the crystal to f: f = fs sqrt(1 + Cm/Ceff).
proc trim::ceff {table f} {
    set ratio [expr {pow($f / [dict get $table fs_hz], 2) - 1.0}]
    if {$ratio <= 0} { error "$f Hz lies at or below series resonance" }
    expr {[dict get $table cm_f] / $ratio}
}

# Frequency of a code when the on-chip part of the load is scaled by k and
# the crystal's series resonance moved by the fraction offset.
proc trim::pulled {table code k offset} {
    set board [dict get $table c_board_f]
    set load [expr {$board + $k * ([trim::ceff $table [lindex [dict get $table freqs] $code]] - $board)}]
    expr {[dict get $table fs_hz] * (1.0 + $offset) * sqrt(1.0 + [dict get $table cm_f] / $load)}
}

# Crystal offset that explains f measured at the nominal code for scale k.
proc trim::offset {table f k} {
    expr {$f / [trim::pulled $table [dict get $table nom_code] $k 0.0] - 1.0}
}

# Scale k at which the offset reaches a given value; the offset rises with k.
proc trim::scale_for {table f offset low high} {
    for {set i 0} {$i < 60} {incr i} {
        set k [expr {0.5 * ($low + $high)}]
        if {[trim::offset $table $f $k] < $offset} { set low $k } else { set high $k }
    }
    expr {0.5 * ($low + $high)}
}

# ---- procedure ------------------------------------------------------------

# Load scale and crystal offset inferred from f measured at the nominal code.
# The measurement fixes one combination of the two; k is taken at the middle
# of the range that keeps the crystal within its tolerance, which halves the
# worst error of the table's slope. Returns {k offset}.
proc trim::estimate {table f} {
    variable crystal_ppm
    variable cap_spread
    set tolerance [expr {1e-6 * $crystal_ppm}]
    set low [expr {1.0 - $cap_spread}]
    set high [expr {1.0 + $cap_spread}]

    if {[trim::offset $table $f $low] > $tolerance} {
        set k $low
    } elseif {[trim::offset $table $f $high] < -$tolerance} {
        set k $high
    } else {
        if {[trim::offset $table $f $low] < -$tolerance} {
            set low [trim::scale_for $table $f -$tolerance $low $high]
        }
        if {[trim::offset $table $f $high] > $tolerance} {
            set high [trim::scale_for $table $f $tolerance $low $high]
        }
        set k [expr {0.5 * ($low + $high)}]
    }
    list $k [trim::offset $table $f $k]
}

# Predicted frequency of every code after a measurement f at the nominal code.
proc trim::predict {table f} {
    lassign [trim::estimate $table $f] k offset
    set result {}
    for {set code 0} {$code < [llength [dict get $table freqs]]} {incr code} {
        lappend result [trim::pulled $table $code $k $offset]
    }
    return $result
}

# Static TRIM code for a crystal whose oscillator reads f (Hz) at the
# nominal code. A target beyond either end of the predicted range by more
# than half an end step fails.
proc trim::code {table f} {
    if {![string is double -strict $f] || $f <= 0} { error "not a frequency: $f" }
    set target [dict get $table target_hz]
    set predicted [trim::predict $table $f]
    set first [lindex $predicted 0]
    set last [lindex $predicted end]
    set high [expr {$first + 0.5 * ($first - [lindex $predicted 1])}]
    set low [expr {$last - 0.5 * ([lindex $predicted end-1] - $last)}]
    if {$target > $high || $target < $low} {
        error [format "%.1f Hz at the nominal code puts %.0f Hz outside the trim range" $f $target]
    }

    set best 0
    set code 0
    foreach p $predicted {
        if {abs($p - $target) < abs([lindex $predicted $best] - $target)} { set best $code }
        incr code
    }
    return $best
}
