# ---------------------------------------------------------------------------
# settled_gm.tcl  --  settled frequency of the bank codes
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] xtal.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval settled {
    variable lm           $::xtal::lm
    variable cm           $::xtal::cm
    variable rm           20.0
    variable pi           $::xtal::pi
    variable gain_step    0.6e-3
    variable sweep        {13 23.99e6 24.02e6}
    variable drive_levels {0.22 0.29}
    variable drive_width  0.03
    variable drive_cycles 300
    variable drive_window 100
    variable drive_steps  100
    variable drive_rounds 4
    variable anchors      {0 10 60}
}

# ---- complex numbers as {re im} -------------------------------------------

proc settled::add {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}

proc settled::sub {x y} {
    list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]
}

proc settled::mul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc settled::div {x y} {
    lassign $x a b
    lassign $y c d
    set m [expr {$c * $c + $d * $d}]
    if {$m == 0.0} { error "division by zero" }
    list [expr {($a * $c + $b * $d) / $m}] [expr {($b * $c - $a * $d) / $m}]
}

proc settled::scale {x k} {
    list [expr {$k * [lindex $x 0]}] [expr {$k * [lindex $x 1]}]
}

# ---- bilinear fit ---------------------------------------------------------

# The arm sees Z(g) = (a + b g) / (1 + c g) at each frequency, g being the
# cancelled gm, because the network is linear in that one element. Three
# tables of rows {f re im} at gains {0 g1 g2} give rows {f a b c}.
proc settled::coefficients {tables gains} {
    if {[llength $tables] != 3 || [llength $gains] != 3} {
        error "need three tables and three gains"
    }
    lassign $gains g0 g1 g2
    if {$g0 != 0.0 || $g1 == 0.0 || $g2 == 0.0 || $g1 == $g2} {
        error "gains must be 0 and two other distinct values: $gains"
    }
    lassign $tables t0 t1 t2
    set count [llength $t0]
    if {$count < 2 || [llength $t1] != $count || [llength $t2] != $count} {
        error "the three tables differ in length"
    }
    set rows {}
    foreach r0 $t0 r1 $t1 r2 $t2 {
        set f [lindex $r0 0]
        foreach r [list $r0 $r1 $r2] {
            if {[llength $r] != 3} { error "expected rows of f re im: $r" }
            if {abs([lindex $r 0] - $f) > 1e-6 * abs($f)} {
                error "the three tables differ in frequency at $f"
            }
        }
        set z0 [lrange $r0 1 2]
        set z1 [lrange $r1 1 2]
        set z2 [lrange $r2 1 2]

        # b - c Zk = (Zk - Z0) / gk for k = 1, 2
        set d1 [settled::scale [settled::sub $z1 $z0] [expr {1.0 / $g1}]]
        set d2 [settled::scale [settled::sub $z2 $z0] [expr {1.0 / $g2}]]
        set c [settled::div [settled::sub $d1 $d2] [settled::sub $z2 $z1]]
        set b [settled::add $d1 [settled::mul $c $z1]]
        lappend rows [list $f $z0 $b $c]
    }
    return $rows
}

# ---- settled point --------------------------------------------------------

# Arm impedance Rm + j(w Lm - 1/(w Cm)).
proc settled::arm {f lm cm rm} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    list $rm [expr {$w * $lm - 1.0 / ($w * $cm)}]
}

# Cancelled gm at which Z(g) + Zarm(f) = 0; complex unless f is the settled one.
proc settled::gain_at {row lm cm rm} {
    lassign $row f a b c
    set arm [settled::arm $f $lm $cm $rm]
    settled::scale [settled::div [settled::add $a $arm] \
                        [settled::add $b [settled::mul $c $arm]]] -1.0
}

proc settled::interpolate {r0 r1 f} {
    set k [expr {($f - [lindex $r0 0]) / ([lindex $r1 0] - [lindex $r0 0])}]
    set row [list $f]
    foreach i {1 2 3} {
        set x0 [lindex $r0 $i]
        set x1 [lindex $r1 $i]
        lappend row [settled::add $x0 [settled::scale [settled::sub $x1 $x0] $k]]
    }
    return $row
}

# The frequency where the arm's reactance cancels Im(Z) with -Re(Z) = Rm,
# and the cancelled gm that gives it. Returns {f g}. A sign change of Im(g)
# through a pole of g is no solution, nor is a negative g (a code that
# cannot start) or one beyond gmax (the branch far above the core's gm).
proc settled::solve {rows {lm ""} {cm ""} {rm ""} {gmax 0.1}} {
    foreach name {lm cm rm} {
        if {[set $name] eq ""} { set $name [set settled::$name] }
    }
    set found {}
    set previous {}
    foreach row $rows {
        set g [settled::gain_at $row $lm $cm $rm]
        if {$previous ne ""} {
            lassign $previous r0 g0
            set s0 [lindex $g0 1]
            set s1 [lindex $g 1]
            if {($s0 < 0 && $s1 >= 0) || ($s0 > 0 && $s1 <= 0)} {
                set low $r0
                set high $row
                set slow $s0
                for {set i 0} {$i < 60} {incr i} {
                    set f [expr {0.5 * ([lindex $low 0] + [lindex $high 0])}]
                    set mid [settled::interpolate $r0 $row $f]
                    set s [lindex [settled::gain_at $mid $lm $cm $rm] 1]
                    if {($s < 0) == ($slow < 0)} {
                        set low $mid
                        set slow $s
                    } else {
                        set high $mid
                    }
                }
                set gm [settled::gain_at $mid $lm $cm $rm]
                if {[lindex $gm 0] >= 0.0 && [lindex $gm 0] <= $gmax
                    && abs([lindex $gm 1]) <= 1e-6 * (abs([lindex $g0 0]) + abs([lindex $g 0]))} {
                    if {$found ne ""} { error "more than one settled point in the sweep" }
                    set found [list $f [lindex $gm 0]]
                }
            }
        }
        set previous [list $row $g]
    }
    if {$found eq ""} { error "no settled point in the sweep" }
    return $found
}

# ---- every code -----------------------------------------------------------

# Settled point {f g} of each code of a dict code -> coefficient rows, in
# code order from 0, for a crystal of motional inductance lm.
proc settled::code_points {coefficients {lm ""}} {
    set points {}
    set count [dict size $coefficients]
    if {$count < 2} { error "need the coefficient rows of every code" }
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $coefficients $code]} { error "no coefficient rows for code $code" }
        lappend points [settled::solve [dict get $coefficients $code] $lm]
    }
    return $points
}

# Resonance {f rn} at the DC operating point, with the whole core gm, from
# the impedance at g = 0 that the coefficient rows carry as a.
proc settled::dc_point {rows} {
    set table {}
    foreach row $rows {
        if {[llength $row] != 4 || [llength [lindex $row 1]] != 2} {
            error "expected coefficient rows of f a b c: $row"
        }
        lappend table [concat [lindex $row 0] [lindex $row 1]]
    }
    xtal::arm_resonance $table
}

# ---- crystal offset -------------------------------------------------------

# Motional inductance of a crystal whose series resonance moves by ppm, Cm kept.
proc settled::lm_offset {ppm} {
    variable lm
    expr {$lm / pow(1.0 + 1e-6 * $ppm, 2)}
}

# Crystal offset in ppm, uniform over +-span, from a sample's seed. The seed
# goes through MurmurHash3's 32-bit finalizer so that neighbouring seeds
# spread over the whole span.
proc settled::crystal_offset {seed {span 30.0}} {
    if {![string is integer -strict $seed] || $seed < 0} { error "not a seed: $seed" }
    set h [expr {($seed + 0x9e3779b9) & 0xffffffff}]
    set h [expr {(($h ^ ($h >> 16)) * 0x85ebca6b) & 0xffffffff}]
    set h [expr {(($h ^ ($h >> 13)) * 0xc2b2ae35) & 0xffffffff}]
    set h [expr {$h ^ ($h >> 16)}]
    expr {$span * (2.0 * $h / 4294967296.0 - 1.0)}
}

# ---- AC runs --------------------------------------------------------------

# Coefficient rows of each code, from three AC runs a code of
# benches/trimproc_ac.spice. Needs bench.tcl and a prepared run folder.
proc settled::run_codes {name first last} {
    variable gain_step
    variable sweep
    lassign $sweep points start stop
    set params [dict create code_first $first code_last $last gain_step $gain_step \
                    points $points f_start $start f_stop $stop]
    bench::run $name $params benches/trimproc_ac.spice

    set dir [bench::env SIGNOFF_DIR]
    set gains [list 0.0 $gain_step [expr {2 * $gain_step}]]
    set result [dict create]
    for {set code $first} {$code <= $last} {incr code} {
        set tables {}
        foreach step {0 1 2} {
            lappend tables [xtal::read_table [file join $dir trimac_${code}_$step] 3]
        }
        dict set result $code [settled::coefficients $tables $gains]
    }
    return $result
}

# ---- settled transient ----------------------------------------------------

# Frequency and envelope growth of the arm current (column col of rows
# {t ...}) over the whole cycles inside (t0, t1]. Trapezoidal integration
# turns each step h into a rotation of 2 atan(w h / 2) rather than w h, so w
# is solved from the steps actually taken. Returns {f growth noise}, growth
# being d ln(Im)/dt in 1/s and noise its standard error from the fit.
proc settled::tran_frequency {rows col t0 t1} {
    variable pi
    set rises {}
    set energies {}
    set steps {}
    set previous {}
    set energy 0.0
    foreach row $rows {
        set t [lindex $row 0]
        set i [lindex $row $col]
        if {$t <= $t0 || $t > $t1} continue
        if {$previous ne ""} {
            lassign $previous tp ip
            lappend steps [list $tp $t]
            set energy [expr {$energy + 0.5 * ($ip * $ip + $i * $i) * ($t - $tp)}]
            if {$ip < 0 && $i >= 0} {
                set rise [expr {$tp - $ip * ($t - $tp) / ($i - $ip)}]
                if {[llength $rises] > 0} {
                    lappend energies [expr {$energy / ($rise - [lindex $rises end])}]
                }
                lappend rises $rise
                set energy 0.0
            }
        }
        set previous [list $t $i]
    }
    set cycles [expr {[llength $rises] - 1}]
    if {$cycles < 10} { error "fewer than 10 cycles between $t0 and $t1" }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set wraw [expr {2.0 * $pi * $cycles / ($last - $first)}]

    # steps inside the cycles, the partial ones at both ends in part
    set inside {}
    foreach step $steps {
        lassign $step ta tb
        set ta [expr {max($ta, $first)}]
        set tb [expr {min($tb, $last)}]
        if {$tb > $ta} { lappend inside [expr {$tb - $ta}] }
    }
    set phase [expr {$wraw * ($last - $first)}]
    set w $wraw
    for {set n 0} {$n < 20} {incr n} {
        set sum 0.0
        set slope 0.0
        foreach h $inside {
            set sum [expr {$sum + 2.0 * atan($w * $h / 2.0)}]
            set slope [expr {$slope + $h / (1.0 + pow($w * $h / 2.0, 2))}]
        }
        set w [expr {$w - ($sum - $phase) / $slope}]
    }

    # Amplitude from each cycle's mean square rather than its sampled peak,
    # which is 0.05% rough at 100 steps a cycle.
    set n [llength $energies]
    set points {}
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] energy $energies {
        set x [expr {0.5 * ($start + $stop) - $first}]
        set y [expr {0.5 * log($energy)}]
        lappend points $x $y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set growth [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $growth * $sx) / $n}]
    set residual 0.0
    foreach {x y} $points {
        set residual [expr {$residual + pow($y - $offset - $growth * $x, 2)}]
    }
    set noise [expr {sqrt($residual / ($n - 2) / ($sxx - $sx * $sx / $n))}]
    list [expr {$w / (2.0 * $pi)}] $growth $noise
}

# Frequency at zero envelope growth between two runs {f growth noise} on
# either side of the settled amplitude.
proc settled::zero_growth {first second} {
    wave::zero_between $first $second
}

# ---- describing function --------------------------------------------------

# Fundamental phasor V of column col of rows {t ...}, v(t) ~ Re(V exp(j w t)),
# over the last cycles whole cycles up to t1. The samples are joined by
# straight lines and each segment is integrated exactly. The lines scale every
# phasor by the same sinc^2(w h / 2) at a fixed step, so a ratio of two
# phasors from one run carries no error from them.
proc settled::fundamental {rows col f t1 cycles} {
    variable pi
    if {![string is double -strict $f] || $f <= 0} { error "not a frequency: $f" }
    if {![string is integer -strict $cycles] || $cycles < 1} { error "not a cycle count: $cycles" }
    set w [expr {2.0 * $pi * $f}]
    set t0 [expr {$t1 - $cycles / $f}]
    set re 0.0
    set im 0.0
    set covered 0.0
    set count 0
    set previous {}
    foreach row $rows {
        if {[llength $row] <= $col} { error "a row has no column $col: $row" }
        set t [lindex $row 0]
        set v [lindex $row $col]
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "not a number in row: $row"
        }
        if {$previous ne ""} {
            lassign $previous tp vp
            if {$t < $tp} { error "time runs backwards at $t" }
            set ta [expr {max($tp, $t0)}]
            set tb [expr {min($t, $t1)}]
            if {$tb > $ta} {
                set slope [expr {($v - $vp) / ($t - $tp)}]
                set va [expr {$vp + $slope * ($ta - $tp)}]

                # integral of (va + slope (t - ta)) exp(-j w t) over [ta, tb]
                set ca [expr {cos($w * $ta)}]; set sa [expr {-sin($w * $ta)}]
                set cb [expr {cos($w * $tb)}]; set sb [expr {-sin($w * $tb)}]
                set dre [expr {$cb - $ca}]; set dim [expr {$sb - $sa}]
                set span [expr {$tb - $ta}]
                set re [expr {$re + (-$va * $dim + $slope * (-$span * $sb + $dre / $w)) / $w}]
                set im [expr {$im + ($va * $dre + $slope * ($span * $cb + $dim / $w)) / $w}]
                set covered [expr {$covered + $span}]
                if {$t > $t0 && $t <= $t1} { incr count }
            }
        }
        set previous [list $t $v]
    }
    if {abs($covered * $f - $cycles) > 1e-6 * $cycles} {
        error "the rows cover [format %.3f [expr {$covered * $f}]] of the last $cycles cycles"
    }
    if {$count < 16 * $cycles} { error "fewer than 16 points a cycle" }
    set k [expr {2.0 * $f / $cycles}]
    list [expr {$k * $re}] [expr {$k * $im}]
}

# Frequency that a transient at a fixed step h stands for. Trapezoidal
# integration at h responds to a drive at f as the circuit does at
# tan(pi f h) / (pi h), which is 329 ppm higher at 100 steps a cycle.
proc settled::unwarp {f h} {
    variable pi
    expr {tan($pi * $f * $h) / ($pi * $h)}
}

# Impedance that the arm sees, from rows {t vXI vXO} of a run driven with a
# current amplitude cos(2 pi f t) into XI and out of XO.
proc settled::drive_impedance {rows f amplitude t1 cycles} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set drive [lmap row $rows {
        list [lindex $row 0] [expr {$amplitude * cos($w * [lindex $row 0])}]
    }]
    set current [settled::fundamental $drive 1 $f $t1 $cycles]
    set voltage [settled::sub [settled::fundamental $rows 1 $f $t1 $cycles] \
                     [settled::fundamental $rows 2 $f $t1 $cycles]]
    settled::div $voltage $current
}

# Drive amplitude at which -Re(Z) = Rm, with Im(Z) there, from points
# {amplitude re im}, by a straight line between the two points that bracket
# it. Returns {amplitude im}.
proc settled::settled_drive {points {rm ""}} {
    if {$rm eq ""} { set rm $settled::rm }
    lassign [settled::bracket $points $rm] p0 p1
    lassign $p0 i0 r0 x0
    lassign $p1 i1 r1 x1
    set e0 [expr {$r0 + $rm}]
    set e1 [expr {$r1 + $rm}]
    set k [expr {$e0 / ($e0 - $e1)}]
    list [expr {$i0 + $k * ($i1 - $i0)}] [expr {$x0 + $k * ($x1 - $x0)}]
}

# The first adjacent pair of drive points {amplitude re im}, in order of
# amplitude, on either side of -Re(Z) = Rm.
proc settled::bracket {points {rm ""}} {
    if {$rm eq ""} { set rm $settled::rm }
    if {[llength $points] < 2} { error "need two drive amplitudes" }
    set points [lsort -real -index 0 $points]
    set found {}
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        if {[lindex $p1 0] == [lindex $p0 0]} { error "a drive amplitude appears twice: [lindex $p0 0]" }
        set e0 [expr {[lindex $p0 1] + $rm}]
        set e1 [expr {[lindex $p1 1] + $rm}]
        if {($e0 < 0) != ($e1 < 0) || $e0 == 0} {
            set found [list $p0 $p1]
            break
        }
    }
    if {$found eq ""} { error "the drive amplitudes do not bracket -Re(Z) = $rm ohm" }
    return $found
}

# Arm current that gives an XI amplitude level at frequency f, from the load
# the arm sees there: Im = 2 w CL V1 with equal node capacitances.
proc settled::level_drive {f level} {
    variable pi
    if {![string is double -strict $level] || $level <= 0} { error "not an amplitude: $level" }
    expr {2.0 * 2.0 * $pi * $f * [settled::arm_load $f] * $level}
}

# Next drive amplitude, by a secant through the last two points {amplitude re im}.
proc settled::next_drive {p0 p1 {rm ""}} {
    if {$rm eq ""} { set rm $settled::rm }
    lassign $p0 i0 r0
    lassign $p1 i1 r1
    if {$r1 == $r0} { error "-Re(Z) does not change with the drive" }
    set next [expr {$i1 - ($r1 + $rm) * ($i1 - $i0) / ($r1 - $r0)}]
    if {$next <= 0} { error "the secant leaves the positive drives: $next" }
    return $next
}

# Next drive amplitude from points {amplitude re im} that do not bracket
# -Re(Z) = Rm, by the secant through the two nearest to it.
proc settled::next_amplitude {points {rm ""}} {
    if {$rm eq ""} { set rm $settled::rm }
    if {[llength $points] < 2} { error "need two drive amplitudes" }
    set near [lsort -real -index 0 [lmap p $points {list [expr {abs([lindex $p 1] + $rm)}] $p}]]
    settled::next_drive [lindex $near 0 1] [lindex $near 1 1] $rm
}

# Frequency where the arm's reactance cancels a reactance x measured at f0,
# the network taken as capacitive near f0.
proc settled::arm_frequency {x f0 {lm ""} {cm ""}} {
    variable pi
    if {$lm eq ""} { set lm $settled::lm }
    if {$cm eq ""} { set cm $settled::cm }
    set f $f0
    for {set n 0} {$n < 30} {incr n} {
        set w [expr {2.0 * $pi * $f}]
        set s [expr {$w * $lm - 1.0 / ($w * $cm) + $x * $f0 / $f}]
        set slope [expr {2.0 * $pi * ($lm + 1.0 / ($w * $w * $cm)) - $x * $f0 / ($f * $f)}]
        set f [expr {$f - $s / $slope}]
    }
    return $f
}

# ---- large-signal load ----------------------------------------------------

# Load capacitance that resonates the arm at f.
proc settled::arm_load {f {lm ""} {cm ""}} {
    variable pi
    if {$lm eq ""} { set lm $settled::lm }
    if {$cm eq ""} { set cm $settled::cm }
    set w [expr {2.0 * $pi * $f}]
    set x [expr {$w * $lm - 1.0 / ($w * $cm)}]
    if {$x <= 0} { error "[format %.3f $f] Hz is at or below the series resonance" }
    expr {1.0 / ($w * $x)}
}

# Load added by the large signal at a code, on straight lines between the
# anchors {code load ...} and on the end lines beyond them.
proc settled::added_load {anchors code} {
    if {[llength $anchors] < 4 || [llength $anchors] % 2} {
        error "need two or more anchors of code and load: $anchors"
    }
    set pairs [lsort -integer -index 0 [lmap {c l} $anchors {list $c $l}]]
    foreach p0 [lrange $pairs 0 end-1] p1 [lrange $pairs 1 end] {
        if {[lindex $p0 0] == [lindex $p1 0]} { error "two anchors at code [lindex $p0 0]" }
    }
    set segment 0
    while {$segment < [llength $pairs] - 2 && $code > [lindex $pairs [expr {$segment + 1}] 0]} {
        incr segment
    }
    lassign [lindex $pairs $segment] c0 l0
    lassign [lindex $pairs [expr {$segment + 1}]] c1 l1
    expr {$l0 + ($l1 - $l0) * ($code - $c0) / double($c1 - $c0)}
}

# Frequency of a code from its AC rule's frequency f and the added load.
proc settled::large_frequency {f added {lm ""} {cm ""}} {
    variable pi
    set load [expr {[settled::arm_load $f $lm $cm] + $added}]
    if {$load <= 0} { error "no load left at [format %.3f $f] Hz" }
    settled::arm_frequency [expr {-1.0 / (2.0 * $pi * $f * $load)}] $f $lm $cm
}

# ---- drive runs -----------------------------------------------------------

proc settled::drive_job {name code f index amplitude} {
    variable drive_cycles
    variable drive_steps
    list ${name}_${code}_$index \
        [dict create code $code index $index amplitude $amplitude fdrive $f \
             cycles $drive_cycles steps $drive_steps] \
        benches/trimdrive_tran.spice
}

# Point {amplitude re im} of a finished drive run, over its last window.
proc settled::drive_point {code f index amplitude} {
    variable drive_window
    set path [file join [bench::env SIGNOFF_DIR] trimdrive_${code}_$index]
    set rows [lmap row [xtal::read_table $path 4] {list [lindex $row 0] [lindex $row 1] [lindex $row 3]}]
    concat $amplitude [settled::drive_impedance $rows $f $amplitude [lindex $rows end 0] $drive_window]
}

# Large-signal load of each code of the dict codes (code -> AC rule frequency)
# from drive runs at that frequency, two at a time, with the extra jobs given
# alongside. A code whose drives do not bracket -Re(Z) = Rm gets one more by
# the secant through its two nearest, up to drive_rounds more. Returns a dict
# code -> {amplitude load added}, added being the load less the AC rule's.
# Needs bench.tcl and a prepared run folder.
proc settled::drive_loads {name codes {extra {}}} {
    variable drive_levels
    variable drive_width
    variable drive_steps
    variable drive_rounds
    variable pi
    set jobs $extra
    set pending [dict create]
    dict for {code f} $codes {
        set index 0
        foreach level $drive_levels {
            set amplitude [settled::level_drive $f $level]
            lappend jobs {*}[settled::drive_job $name $code $f $index $amplitude]
            dict lappend pending $code [list $index $amplitude]
            incr index
        }
    }

    # The regulator makes -Re(Z) steep near the settled drive, so a bracket
    # is halved until it spans drive_width.
    set points [dict create]
    set result [dict create]
    for {set round 0} {[dict size $pending] > 0} {incr round} {
        bench::run_parallel $jobs
        set jobs {}
        set next [dict create]
        dict for {code runs} $pending {
            set f [dict get $codes $code]
            foreach run $runs {
                dict lappend points $code [settled::drive_point $code $f {*}$run]
            }
            set known [dict get $points $code]
            if {![catch {settled::bracket $known} pair]} {
                lassign [settled::settled_drive $known] amplitude x
                set width [expr {[lindex $pair 1 0] / [lindex $pair 0 0] - 1.0}]
                if {$width > $drive_width && $round < $drive_rounds} {
                    # halves, since the interpolated point stalls on one side
                    set amplitude [expr {sqrt([lindex $pair 0 0] * [lindex $pair 1 0])}]
                } else {
                    set fa [settled::unwarp $f [expr {1.0 / ($f * $drive_steps)}]]
                    set load [expr {-1.0 / (2.0 * $pi * $fa * $x)}]
                    dict set result $code [list $amplitude $load [expr {$load - [settled::arm_load $f]}] $width]
                    continue
                }
            } else {
                if {$round >= $drive_rounds} { error "code $code: $pair after [llength $known] drives" }
                set amplitude [settled::next_amplitude $known]
            }
            set index [llength $known]
            lappend jobs {*}[settled::drive_job $name $code $f $index $amplitude]
            dict lappend next $code [list $index $amplitude]
        }
        set pending $next
    }
    return $result
}
