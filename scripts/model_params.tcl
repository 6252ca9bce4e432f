# ---------------------------------------------------------------------------
# model_params.tcl  --  block runs behind the start-up model's parameters
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] settled_gm.tcl]

# Drive levels below the regulation band settle for 30 cycles and are
# measured over 10. Inside the band the regulator's filters and the servo
# need longer, so those levels settle for at least 120 cycles and are
# measured over 30. A coarse pass over multiples of the trip finds the band
# first. The nominal code's curve runs at the multiples below of the trip
# (1.0 must be among them), then over the band in multiples of the
# regulated amplitude A_reg.
namespace eval model {
    variable pi       3.14159265358979
    variable lm       $::xtal::lm
    variable rm       20.0
    variable fdrive   24e6
    variable settle   30
    variable measure  10
    variable zero     30
    variable sweep    {13 23.99e6 24.02e6}
    variable coarse      {1.6 2.0 2.4 2.8 3.2}
    variable coarse_hold {60 10}
    variable below       {0.5 1.0}
    variable band        {0.8 0.86 0.92 0.98 1.04 1.1}
    variable band_hold   {120 30}
}

# ---- phasors --------------------------------------------------------------

# Phasor X of column col over [t0, t1], for x(t) = Re(X exp(j w t)), by the
# trapezoidal rule on the points as simulated, the ends interpolated. The
# span should hold whole cycles of f. The mean is taken out first, because a
# large DC under a small swing would leak through the rule's error.
proc model::fundamental {rows col f t0 t1} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set points {}
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set x [lindex $row $col]
        if {$previous ne ""} {
            lassign $previous tp xp
            foreach edge [list $t0 $t1] {
                if {$tp < $edge && $t > $edge} {
                    lappend points [list $edge [expr {$xp + ($x - $xp) * ($edge - $tp) / ($t - $tp)}]]
                }
            }
        }
        if {$t >= $t0 && $t <= $t1} { lappend points [list $t $x] }
        set previous [list $t $x]
    }
    if {[llength $points] < 20} { error "too few points between $t0 and $t1 for a phasor" }
    set slack [expr {1e-9 * ($t1 - $t0)}]
    if {[lindex $points 0 0] > $t0 + $slack || [lindex $points end 0] < $t1 - $slack} {
        error "the wave does not span $t0 to $t1"
    }

    set mean 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set mean [expr {$mean + 0.5 * ([lindex $a 1] + [lindex $b 1]) * ([lindex $b 0] - [lindex $a 0])}]
    }
    set span [expr {$t1 - $t0}]
    set mean [expr {$mean / $span}]

    set re 0.0
    set im 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta xa
        lassign $b tb xb
        set xa [expr {$xa - $mean}]
        set xb [expr {$xb - $mean}]
        set h [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $h * ($xa * cos($w * $ta) + $xb * cos($w * $tb))}]
        set im [expr {$im - 0.5 * $h * ($xa * sin($w * $ta) + $xb * sin($w * $tb))}]
    }
    list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]
}

proc model::magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

# The complex value of a one-point AC table {f re im}.
proc model::read_point {path} {
    if {![file readable $path]} { error "no table $path" }
    set fh [open $path r]
    set rows [lmap line [split [string trim [read $fh]] \n] {string trim $line}]
    close $fh
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 3} {
        error "$path: expected one row {f re im}"
    }
    set row [lindex $rows 0]
    foreach value $row {
        if {![string is double -strict $value]} { error "$path: not a number: $value" }
    }
    lrange $row 1 2
}

# ---- core compression -----------------------------------------------------

# Drive levels {amplitude ratio ?settle measure?}, ratio being V(XO)/V(XI)
# as {re im}, as rows {t a c s} of the filesource in
# benches/model_core.spice. The drive starts at zero for the zero cycles.
# Each level ramps in over 2 cycles and holds for its settling and measuring
# cycles. Returns {rows windows}, a window {t0 t1} for the zero level and
# then for each level.
proc model::drive_rows {levels period} {
    variable settle
    variable measure
    variable zero
    set t [expr {$zero * $period}]
    set rows [list {0 0 0 0} [list $t 0 0 0]]
    set windows [list [list [expr {$t - $measure * $period}] $t]]
    foreach level $levels {
        lassign $level a ratio hold measured
        if {$hold eq ""} { set hold $settle }
        if {$measured eq ""} { set measured $measure }
        lassign $ratio rr ri
        set c [expr {$a * $rr}]
        set s [expr {-$a * $ri}]
        set t [expr {$t + 2 * $period}]
        lappend rows [list $t $a $c $s]
        set t [expr {$t + ($hold + $measured) * $period}]
        lappend rows [list $t $a $c $s]
        lappend windows [list [expr {$t - $measured * $period}] $t]
    }
    list $rows $windows
}

# Large-signal Gm and drain conductance of the core at each level, as the
# changes dgm and dgd from the small-signal gm and gds: the fundamental of the
# core's current at XO less what its small-signal admittances y21 and y22
# give is dgm V1 + dgd V2. V2 must not be in phase with V1.
proc model::solve_compression {v1 v2 current y21 y22} {
    set linear [settled::add [settled::mul $y21 $v1] [settled::mul $y22 $v2]]
    set excess [settled::sub $current $linear]

    # rotate so that V1 is real
    set unit [settled::scale [list [lindex $v1 0] [expr {-[lindex $v1 1]}]] \
                  [expr {1.0 / [model::magnitude $v1]}]]
    set a [model::magnitude $v1]
    lassign [settled::mul $v2 $unit] br bi
    lassign [settled::mul $excess $unit] er ei
    if {abs($bi) < 0.05 * hypot($br, $bi)} {
        error "XO is nearly in phase with XI, so gm and gds cannot be told apart"
    }
    set dgd [expr {$ei / $bi}]
    set dgm [expr {($er - $dgd * $br) / $a}]
    list $dgm $dgd
}

# One run of benches/model_core.spice through the levels. Returns {result
# gm rest}: result a list of dicts {amplitude dgm dgd xi xo current dc
# supply pc vpk vrf vo1 vo2 pc_drift pc_time}, one a level, gm the
# small-signal gm and rest the supply current at zero drive. pc_drift is
# PC's level change over the measuring window and pc_time the 63% time of
# PC's move since the level began.
proc model::compression {name levels} {
    variable fdrive
    set period [expr {1.0 / $fdrive}]
    set dir [bench::env SIGNOFF_DIR]
    lassign [model::drive_rows $levels $period] rows windows

    # a filesource starts over after its last row, so the last level is held
    # past the end of the run
    set hold [lreplace [lindex $rows end] 0 0 [expr {[lindex $rows end 0] + 2 * $period}]]
    set fh [open [file join $dir model_levels.txt] w]
    foreach row [concat $rows [list $hold]] { puts $fh [join [lmap x $row {format %.9e $x}] " "] }
    close $fh

    set stop [expr {[lindex $rows end 0] + $period}]
    bench::run $name [dict create fdrive $fdrive stop $stop] benches/model_core.spice
    set y21 [model::read_point [file join $dir core_y21]]
    set y22 [model::read_point [file join $dir core_y22]]
    set wave [xtal::read_table [file join $dir core_wave] 8]
    set wave [lmap row $wave {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5] [lindex $row 7]}]
    set alc [xtal::read_table [file join $dir core_alc] 12]
    set alc [lmap row $alc {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5] \
                                 [lindex $row 7] [lindex $row 9] [expr {-[lindex $row 11]}]}]

    lassign [lindex $windows 0] t0 t1
    set rest [model::window_mean $alc 6 $t0 $t1]
    set result {}
    set began $t1
    foreach level $levels window [lrange $windows 1 end] {
        lassign $window t0 t1
        set v1 [model::fundamental $wave 1 $fdrive $t0 $t1]
        set v2 [model::fundamental $wave 2 $fdrive $t0 $t1]
        set current [model::fundamental $wave 3 $fdrive $t0 $t1]
        lassign [model::solve_compression $v1 $v2 $current $y21 $y22] dgm dgd
        set figure [dict create amplitude [model::magnitude $v1] dgm $dgm dgd $dgd \
                        xi $v1 xo $v2 current $current dc [model::window_mean $wave 4 $t0 $t1]]
        foreach key {pc vpk vrf vo1 vo2 supply} col {1 2 3 4 5 6} {
            dict set figure $key [model::window_mean $alc $col $t0 $t1]
        }
        set span [lmap row $alc {
            if {[lindex $row 0] < $began - 2 * $period} continue
            if {[lindex $row 0] > $t1} break
            set row
        }]
        dict set figure pc_drift [wave::level_change $span 1 $t0 $t1 $period]
        dict set figure pc_time [wave::step_time $span 1 $began $t1 $period]
        lappend result $figure
        set began $t1
    }
    list $result [lindex $y21 0] $rest
}

# Mean of column col over rows with t0 <= t <= t1.
proc model::window_mean {rows col t0 t1} {
    set sum 0.0
    set count 0
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $t0} continue
        if {$t > $t1} break
        set sum [expr {$sum + [lindex $row $col]}]
        incr count
    }
    if {$count == 0} { error "no points between $t0 and $t1" }
    expr {$sum / $count}
}

# The steady regulator nodes and DC of a compression result, interpolated
# at amplitude a between its levels, which must rise in amplitude. Returns
# a dict {pc vpk vrf vo1 vo2 dc}.
proc model::steady_nodes {levels a} {
    set amplitudes [lmap level $levels {dict get $level amplitude}]
    set nodes [dict create]
    foreach key {pc vpk vrf vo1 vo2 dc} {
        dict set nodes $key [model::interpolate $amplitudes [lmap level $levels {dict get $level $key}] $a]
    }
    return $nodes
}

# ---- AC tables ------------------------------------------------------------

# Complex value of columns re, im at frequency f, interpolated between rows.
proc model::phasor_at {rows f re im} {
    set previous {}
    foreach row $rows {
        set x [lindex $row 0]
        set z [list [lindex $row $re] [lindex $row $im]]
        if {$previous ne "" && $f >= [lindex $previous 0] && $f <= $x} {
            lassign $previous x0 z0
            set k [expr {($f - $x0) / ($x - $x0)}]
            return [settled::add $z0 [settled::scale [settled::sub $z $z0] $k]]
        }
        set previous [list $x $z]
    }
    error "frequency $f is outside the sweep"
}

# Resonance with the arm from rows {f re(z) im(z) f re(xi) im(xi) [f re(xo) im(xo)]}:
# a dict of f, rn (-Re Z there), gain |V(XI)/Im|, ratio V(XO)/V(XI) as {re im}
# and phase, the angle of V(XO)/Im in radians.
proc model::resonance {rows} {
    lassign [xtal::arm_resonance [lmap row $rows {lrange $row 0 2}]] f rn
    set z [model::phasor_at $rows $f 1 2]
    set xi [model::phasor_at $rows $f 4 5]
    set xo [settled::sub $xi $z]
    dict create f $f rn $rn gain [model::magnitude $xi] ratio [settled::div $xo $xi] \
        phase [expr {atan2([lindex $xo 1], [lindex $xo 0])}]
}

# ---- arm impedance per code -----------------------------------------------

# One run of benches/model_ac.spice. fold is {cancel0 drain0 cancel1 drain1}
# for the code sweep up to last, curve a list of {cancel drain} at the
# nominal code. Returns {codes points}: codes a dict code -> {small trip},
# each a resonance dict, and points a resonance dict for small signal and
# then each point of the curve.
proc model::ac {name fold curve {last 63}} {
    variable sweep
    set dir [bench::env SIGNOFF_DIR]
    lassign $sweep points start stop
    set params [dict create points $points f_start $start f_stop $stop \
                    curve_points [llength $curve] last_code $last]
    foreach key {cancel0 drain0 cancel1 drain1} value $fold { dict set params $key $value }
    set k 0
    foreach pair $curve {
        incr k
        lassign $pair cancel drain
        dict set params cancel_$k $cancel
        dict set params drain_$k $drain
    }
    bench::run $name $params benches/model_ac.spice

    set codes [dict create]
    for {set code 0} {$code <= $last} {incr code} {
        foreach step {0 1} point {small trip} {
            set rows [xtal::read_table [file join $dir modelac_${code}_$step] 9]
            dict set codes $code $point [model::resonance $rows]
        }
    }
    set results {}
    for {set k 0} {$k <= [llength $curve]} {incr k} {
        lappend results [model::resonance [xtal::read_table [file join $dir modelcurve_$k] 9]]
    }
    list $codes $results
}

# The cancelled gm and added drain conductance that stand for a compression
# dict {dgm dgd}: gcancel takes back -dgm.
proc model::fold {compression} {
    list [expr {-[dict get $compression dgm]}] [dict get $compression dgd]
}

# ---- squarer --------------------------------------------------------------

# XO amplitudes of the squarer run, each held for the settling and
# measuring cycles.
namespace eval model {
    variable squarer_levels {0 0.01 0.02 0.025 0.03 0.035 0.04 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7}
    variable squarer_settle  20
    variable squarer_measure 8
}

# Per level of rows {t xo clk idd}: whether CLK swings within 10% of both
# rails on every cycle, its delay after XO's falling crossing of xo_dc, and
# the mean supply current. Returns a list of dicts {amplitude full delay current}.
proc model::squarer_figures {rows levels windows xo_dc vdd period} {
    set result {}
    foreach level $levels window $windows {
        lassign $window t0 t1
        set span [lmap row $rows {
            if {[lindex $row 0] < $t0} continue
            if {[lindex $row 0] > $t1} break
            set row
        }]
        if {[llength $span] < 20} { error "too few points in the squarer window at $t0" }
        set rises [wave::crossings $span 2 [expr {$vdd / 2.0}] 1]
        set falls [wave::crossings $span 1 $xo_dc -1]
        set cycles [expr {round(($t1 - $t0) / $period)}]
        set full [expr {[llength $rises] >= $cycles - 1
                        && [wave::rail_gap $span 2 $vdd $rises $t0 $t1] <= 10.0}]
        set delay ""
        if {$full && [llength $falls] > 0} {
            set sum 0.0
            foreach t $rises {
                set phase [expr {fmod($t - [lindex $falls 0], $period)}]
                if {$phase < 0} { set phase [expr {$phase + $period}] }
                set sum [expr {$sum + $phase}]
            }
            set delay [expr {$sum / [llength $rises]}]
        }
        set current [expr {-[wave::mean_after $span 3 $t0]}]
        lappend result [dict create amplitude $level full $full delay $delay current $current]
    }
    return $result
}

proc model::squarer {name xo_dc} {
    variable fdrive
    variable squarer_levels
    variable squarer_settle
    variable squarer_measure
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set period [expr {1.0 / $fdrive}]

    set rows [list {0 0}]
    set windows {}
    set t [expr {5 * $period}]
    lappend rows [list $t 0]
    foreach a $squarer_levels {
        set t [expr {$t + 2 * $period}]
        lappend rows [list $t $a]
        set t [expr {$t + ($squarer_settle + $squarer_measure) * $period}]
        lappend rows [list $t $a]
        lappend windows [list [expr {$t - $squarer_measure * $period}] $t]
    }
    # held past the end of the run, as in model::compression
    lappend rows [list [expr {$t + 2 * $period}] [lindex $rows end 1]]
    set fh [open [file join $dir model_squarer_levels.txt] w]
    foreach row $rows { puts $fh [format "%.9e %.9e" {*}$row] }
    close $fh

    set stop [expr {$t + $period}]
    bench::run $name [dict create fdrive $fdrive xo_dc $xo_dc stop $stop] benches/model_squarer.spice
    set wave [xtal::read_table [file join $dir squarer_wave] 6]
    set wave [lmap row $wave {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}]
    model::squarer_figures $wave $squarer_levels $windows $xo_dc $vdd $period
}

# The lowest amplitude above which every level swings fully.
proc model::squarer_minimum {figures} {
    set minimum ""
    foreach figure [lreverse $figures] {
        if {![dict get $figure full]} break
        set minimum [dict get $figure amplitude]
    }
    if {$minimum eq "" || $minimum == 0} { error "the squarer does not swing fully at the largest level" }
    return $minimum
}

# ---- wake and supply ------------------------------------------------------

# Wake time (EN to PB and XI within 5% of their final values), and the
# supply current before EN, with DETEN high, and with DETEN low.
proc model::supply {name} {
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set log [bench::run $name {} benches/model_supply.spice]
    set table [xtal::read_table [file join $dir supply_wake] 8]
    set rows [lmap row $table {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5] [lindex $row 7]}]
    set end [lindex $rows end 0]
    set en [wave::first_crossing $rows 1 [expr {$vdd / 2.0}] 1]
    set wake 0.0
    foreach col {2 3} {
        set settled [wave::settle $rows $col [wave::mean_after $rows $col [expr {$end - 1e-6}]] 0.05]
        set wake [expr {max($wake, $settled - $en)}]
    }
    set before [lmap row $rows {if {[lindex $row 0] > 0.9 * $en} break; set row}]
    dict create wake $wake \
        sleep [expr {-[wave::mean_after $before 4 [expr {0.2 * $en}]]}] \
        active [expr {-[wave::mean_after $rows 4 [expr {$end - 1e-6}]]}] \
        idle [expr {-[bench::printed $log idle_a]}]
}

# ---- transient check ------------------------------------------------------

# A run of benches/model_tran.spice at a static code from a preset motional
# current, the nodes' DC at dc and the regulator's nodes held at nodes (a
# dict that may hold pc vpk vrf vo1 vo2) for the operating point. Returns
# the rows {t xi im idd pc icore vpk vrf vo1 vo2}.
proc model::tran {name tag code ipre dc cycles deten {nodes {}}} {
    set dir [bench::env SIGNOFF_DIR]
    set fh [open [file join $dir modeltran_nodes.spice] w]
    puts $fh "* regulator nodes at their steady values for the preset"
    foreach {key node} {pc xdut.pc vpk xdut.xalc.vpk vrf xdut.xalc.vrf vo1 xdut.xalc.vo1 vo2 xdut.xalc.vo2} {
        if {[dict exists $nodes $key]} { puts $fh [format ".ic v(%s)=%.6f" $node [dict get $nodes $key]] }
    }
    close $fh
    set params [dict create code $code ipre $ipre xdc $dc cycles $cycles deten_level $deten tag $tag]
    bench::run $name $params benches/model_tran.spice
    set table [xtal::read_table [file join $dir modeltran_$tag] 18]
    lmap row $table {
        set kept [list [lindex $row 0]]
        foreach col {1 3 5 7 9 11 13 15 17} { lappend kept [lindex $row $col] }
        set kept
    }
}

# Growth rate, RN (Rm + 2 Lm growth), frequency, XI's fundamental amplitude,
# PC's mean and level change, and the mean core current over the cycles
# from first to last.
proc model::tran_figures {rows first last} {
    variable lm
    variable rm
    variable fdrive
    set period [expr {1.0 / $fdrive}]
    set t0 [expr {$first * $period}]
    set t1 [expr {$last * $period}]
    lassign [settled::tran_frequency [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] 1 $t0 $t1] f growth
    set amplitude [model::magnitude [model::fundamental $rows 1 $fdrive $t0 $t1]]
    dict create growth $growth rn [expr {$rm + 2.0 * $lm * $growth}] f $f amplitude $amplitude \
        pc [model::window_mean $rows 4 $t0 $t1] pc_drift [wave::level_change $rows 4 $t0 $t1 $period] \
        core [model::window_mean $rows 5 $t0 $t1]
}

# Linear interpolation of ys over rising xs at x, held beyond the ends.
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "tables of unequal or short length" }
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    lindex $ys end
}

# The first x where ys falls through level, interpolated linearly.
proc model::crossing {xs ys level} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 > $level && $y1 <= $level} {
            return [expr {$x0 + ($x1 - $x0) * ($y0 - $level) / ($y0 - $y1)}]
        }
    }
    error "the table never falls through $level"
}

# ---- all parameters -------------------------------------------------------

# A check's PC may move by 15 mV over its fitted cycles. From the peak
# detector to PC the regulator has a gain of about 10, so this stands for
# about 1.5 mV of XI's peak (0.6% of A_reg) and about 10% of the regulated
# core current. The check at A_reg cannot hold PC closer, because 1 mV of
# error in the hold node's start already moves PC by some 10 mV.
namespace eval model {
    variable initial_current 5e-9
    variable model_step      50e-9
    variable check_cycles    {10 40}
    variable settled_cycles  {30 60}
    variable regulated_cycles {10 30}
    variable pc_bound        15e-3
}

# RN's slope against amplitude where a curve {amplitudes rns} falls
# through Rm, from the two points that bracket it.
proc model::crossing_slope {amplitudes rns} {
    variable rm
    foreach a0 [lrange $amplitudes 0 end-1] a1 [lrange $amplitudes 1 end] \
            r0 [lrange $rns 0 end-1] r1 [lrange $rns 1 end] {
        if {$r0 > $rm && $r1 <= $rm} { return [expr {($r1 - $r0) / ($a1 - $a0)}] }
    }
    error "the curve never falls through Rm"
}

# One short regulated run of the analog top at the nominal code from
# amplitude a, the regulator's nodes and the DC interpolated on the coarse
# levels and their folded points. Returns its figures as model::tran_figures.
proc model::regulated_run {levels points a nom first last index} {
    set nodes [model::steady_nodes $levels $a]
    set amplitudes [lmap level $levels {dict get $level amplitude}]
    set gain [model::interpolate $amplitudes [lmap point [lrange $points 1 end] {dict get $point gain}] $a]
    set rows [model::tran regulated_$index [expr {5 + $index}] $nom [expr {$a / $gain}] [dict get $nodes dc] $last 0 $nodes]
    model::tran_figures $rows $first $last
}

# The two runs {amplitude rn ...} nearest each other that lie on either side
# of Rm, lower amplitude first.
proc model::bracketing_runs {runs} {
    variable rm
    set best ""
    foreach first $runs {
        foreach second $runs {
            set a0 [dict get $first amplitude]
            set a1 [dict get $second amplitude]
            if {$a0 >= $a1 || !([dict get $first rn] > $rm && [dict get $second rn] <= $rm)} continue
            if {$best eq "" || $a1 - $a0 < [lindex $best 0]} { set best [list [expr {$a1 - $a0}] $first $second] }
        }
    }
    if {$best eq ""} { error "no two runs bracket Rm" }
    lrange $best 1 2
}

# Regulated amplitude from runs {amplitude rn ...}: RN interpolated to Rm
# between the bracketing runs.
proc model::bracketed {runs} {
    variable rm
    lassign [model::bracketing_runs $runs] first second
    set a0 [dict get $first amplitude]
    set a1 [dict get $second amplitude]
    set r0 [dict get $first rn]
    set r1 [dict get $second rn]
    expr {$a0 + ($a1 - $a0) * ($r0 - $rm) / ($r0 - $r1)}
}

# Every block run of the model at the corner of the run folder. Returns a
# dict {params checks}: params holds scalars and lists (per code, or per
# point of the nominal curve and the squarer table), checks the figures of
# the regulated run, the core runs and the transient checks.
proc model::extract {} {
    variable lm
    variable rm
    variable fdrive
    variable coarse
    variable coarse_hold
    variable below
    variable band
    variable band_hold
    variable initial_current
    variable model_step
    variable check_cycles
    variable settled_cycles
    variable regulated_cycles
    variable pc_bound
    set dir [bench::env SIGNOFF_DIR]
    set vdd [bench::env SIGNOFF_VDD]
    set nom [bench::nom]

    # trip, and the small-signal resonance at code 0 and the nominal code
    set found [bench::trip]
    set trip [dict get $found trip]
    set low [model::resonance [xtal::read_table [file join $dir gain_min] 6]]
    set high [model::resonance [xtal::read_table [file join $dir gain_nom] 6]]

    # ---- regulated point ------------------------------------------------

    # coarse pass at the nominal code for a first regulated amplitude
    set levels [lmap multiple $coarse {list [expr {$multiple * $trip}] [dict get $high ratio] {*}$coarse_hold}]
    lassign [model::compression core_coarse $levels] rough
    lassign [model::ac modelac_coarse {0 0 0 0} [lmap point $rough {model::fold $point}] 0] - rough_points
    set rough_amplitudes [lmap point $rough {dict get $point amplitude}]
    set rough_rn [lmap point [lrange $rough_points 1 end] {dict get $point rn}]
    if {[lindex $rough_rn 0] <= $rm} { error "RN is under Rm already at [lindex $coarse 0] times the trip" }
    if {[catch {model::crossing $rough_amplitudes $rough_rn $rm} guess]} {
        error "the coarse levels up to [lindex $coarse end] times the trip do not reach the regulated point: RN [lmap rn $rough_rn {format %.1f $rn}] ohm at [lmap a $rough_amplitudes {format %.1f [expr {1e3 * $a}]}] mV"
    }
    set rough_ratios [lmap point [lrange $rough_points 1 end] {dict get $point ratio}]

    # Short regulated runs, the regulator's nodes as the coarse pass left
    # them. The coarse levels rise faster than PC settles, which reads A_reg
    # 7 to 12% high, so the search starts 8% under the coarse crossing and
    # steps by growing steps until two runs bracket Rm. A_reg is interpolated
    # between them, and once more after a run there if they lie more than
    # 2.5% apart. Above A_reg the core sits near I_min and RN no longer
    # depends on the amplitude, so no slope is taken from one run. The slow
    # DC of XI and XO is still settling in these runs, so their PC drift is
    # printed and not bounded.
    lassign $regulated_cycles first last
    set runs {}
    set a [expr {0.92 * $guess}]
    foreach step {0.05 0.08 0.12 ""} {
        lappend runs [model::regulated_run $rough $rough_points $a $nom $first $last [llength $runs]]
        if {[llength $runs] > 1 && ![catch {model::bracketed $runs} areg]} break
        if {$step eq ""} { error "four regulated runs from [format %.1f [expr {1e3 * $a}]] mV do not bracket Rm" }
        set a [expr {$a * ([dict get [lindex $runs end] rn] > $rm ? 1.0 + $step : 1.0 - $step)}]
    }
    lassign [model::bracketing_runs $runs] below_run above_run
    if {[dict get $above_run amplitude] - [dict get $below_run amplitude] > 0.025 * $areg} {
        lappend runs [model::regulated_run $rough $rough_points $areg $nom $first $last [llength $runs]]
        set areg [model::bracketed $runs]
    }
    set regulated [lindex $runs 0]
    if {0.8 * $areg <= $trip} { error "the trip lies inside the regulation band" }

    # Each band level is held for five of the regulator's time constants,
    # as the coarse levels show it, and at least the band's own hold.
    set coarse_lag 0.0
    foreach point $rough { set coarse_lag [expr {max($coarse_lag, [dict get $point pc_time])}] }
    set band_settle [expr {max([lindex $band_hold 0], int(ceil(5.0 * $coarse_lag * $fdrive)))}]

    # ---- compression ----------------------------------------------------

    # At the trip amplitude with XO as at code 0 and at the nominal code,
    # then up the nominal code's curve into the band. Near A_reg the
    # small-signal XO phasor is far from the oscillation's (about 47 degrees
    # at tt), which moves the servo's DC and the regulator's nodes, so from
    # the first coarse level on XO follows the coarse pass's folded network.
    # Its phasor is held at A_reg's above it, because it turns to antiphase
    # with XI there and gm and drain conductance could no longer be split.
    set curve [lmap multiple $below {expr {$multiple * $trip}}]
    if {0.8 * $areg > 1.3 * $trip} { lappend curve [expr {0.5 * ($trip + 0.8 * $areg)}] }
    set levels [list [list $trip [dict get $low ratio]]]
    foreach a $curve {
        lappend levels [list $a [model::drive_ratio [expr {min($a, $areg)}] $rough_amplitudes $rough_ratios [dict get $high ratio]]]
    }
    foreach multiple $band {
        set a [expr {$multiple * $areg}]
        lappend curve $a
        set ratio [model::drive_ratio [expr {min($a, $areg)}] $rough_amplitudes $rough_ratios [dict get $high ratio]]
        lappend levels [list $a $ratio $band_settle [lindex $band_hold 1]]
    }
    lassign [model::compression core $levels] core gm rest
    set on_curve [lrange $core 1 end]
    set at_trip [lsearch -real $below 1.0]
    set fold [concat [model::fold [lindex $core 0]] [model::fold [lindex $on_curve $at_trip]]]
    set pairs [lmap point $on_curve {model::fold $point}]
    lassign [model::ac modelac $fold $pairs] codes points

    # squarer, wake and supply
    set squarer [model::squarer squarer [dict get $found xo_dc]]
    set supply [model::supply supply]

    # ---- parameters -----------------------------------------------------

    # the regulator's lag is the slowest 63% time of PC over the band
    set band_points [lrange $on_curve end-[expr {[llength $band] - 1}] end]
    set lag 0.0
    foreach point $band_points { set lag [expr {max($lag, [dict get $point pc_time])}] }

    set params [dict create vdd $vdd lm $lm rm $rm initial_current $initial_current \
                    wake [dict get $supply wake] trip $trip \
                    squarer_minimum [model::squarer_minimum $squarer] \
                    step $model_step nominal $nom regulator_lag $lag]
    set squarer_rest [dict get [lindex $squarer 0] current]
    dict set params current_sleep [dict get $supply sleep]
    dict set params current_analog [expr {[dict get $supply idle] - $squarer_rest}]
    dict set params current_detector [expr {[dict get $supply active] - [dict get $supply idle]}]
    foreach key {rn_small rn_trip gain_small gain_trip frequency_small frequency_trip swing} {
        dict set params $key {}
    }
    for {set code 0} {$code < 64} {incr code} {
        set small [dict get $codes $code small]
        set tripped [dict get $codes $code trip]
        dict lappend params rn_small [dict get $small rn]
        dict lappend params rn_trip [dict get $tripped rn]
        dict lappend params gain_small [dict get $small gain]
        dict lappend params gain_trip [dict get $tripped gain]
        dict lappend params frequency_small [dict get $small f]
        dict lappend params frequency_trip [dict get $tripped f]
        dict lappend params swing [model::magnitude [dict get $small ratio]]
    }
    dict set params curve_amplitude [concat 0 [lmap point $on_curve {dict get $point amplitude}]]
    foreach key {rn gain f} name {curve_rn curve_gain curve_frequency} {
        dict set params $name [lmap point $points {dict get $point $key}]
    }
    dict set params curve_swing [lmap point $points {model::magnitude [dict get $point ratio]}]
    dict set params curve_supply [concat $rest [lmap point $on_curve {dict get $point supply}]]
    dict set params curve_phase [model::unwrap [lmap point $points {dict get $point phase}]]
    # the delay below the minimum is held at the minimum's
    set minimum [dict get $params squarer_minimum]
    set held [dict get [lsearch -inline -index 1 -real $squarer $minimum] delay]
    dict set params squarer_amplitude [lmap figure $squarer {dict get $figure amplitude}]
    dict set params squarer_delay [lmap figure $squarer {
        expr {[dict get $figure amplitude] < $minimum ? $held : [dict get $figure delay]}
    }]
    dict set params squarer_current [lmap figure $squarer {dict get $figure current}]

    # ---- figures for the record -----------------------------------------

    set amplitudes [dict get $params curve_amplitude]
    set settled [model::crossing $amplitudes [dict get $params curve_rn] $rm]
    set slope [model::crossing_slope $amplitudes [dict get $params curve_rn]]
    set checks [dict create gm $gm \
        coarse_areg_mv [expr {1e3 * $guess}] \
        areg_mv [expr {1e3 * $areg}] \
        fold_areg_mv [expr {1e3 * $settled}] \
        regulated_runs [llength $runs] \
        regulated_pc_drift_mv [expr {1e3 * [dict get $regulated pc_drift]}] \
        regulator_lag_us [expr {1e6 * $lag}] \
        coarse_lag_us [expr {1e6 * $coarse_lag}] \
        band_settle_cycles $band_settle \
        envelope_tau_us [expr {1e6 * 2.0 * $lm / ($settled * abs($slope))}]]
    set drift 0.0
    foreach point $on_curve { set drift [expr {max($drift, abs([dict get $point pc_drift]))}] }
    dict set checks core_pc_drift_mv [expr {1e3 * $drift}]
    set tags {trip_0}
    for {set k 1} {$k <= [llength $curve]} {incr k} { lappend tags curve_$k }
    foreach point $core tag $tags {
        dict set checks ${tag}_amplitude [dict get $point amplitude]
        dict set checks ${tag}_gm_ratio [expr {1.0 + [dict get $point dgm] / $gm}]
        dict set checks ${tag}_drain [dict get $point dgd]
        dict set checks ${tag}_dc [dict get $point dc]
        dict set checks ${tag}_pc [dict get $point pc]
        dict set checks ${tag}_supply_ua [expr {1e6 * [dict get $point supply]}]
    }

    # ---- transient checks -----------------------------------------------

    # Code 0 and the nominal code at the trip, as during the ramp and after
    # RDY, then the nominal code at a third, two thirds and all of the way
    # from the trip to A_reg. Each starts with the regulator's nodes and the
    # DC of its amplitude in the core run. At A_reg the core run's pure
    # cosine on XI leaves PC 10 to 20 mV from the oscillation's, so that
    # check runs longer and is fitted once PC has settled.
    set names {0 nom third twothirds settled}
    set starts [list [lindex $core 0] [lindex $on_curve $at_trip]]
    foreach part {0.333 0.667 1.0} {
        set a [expr {$trip + $part * ($areg - $trip)}]
        lappend starts [dict merge [model::steady_nodes $on_curve $a] [dict create amplitude $a]]
    }
    set expected [list [dict get $codes 0 trip] [lindex $points [expr {$at_trip + 1}]]]
    set measured [dict create]
    foreach name $names code [list 0 $nom $nom $nom $nom] deten [list $vdd 0 0 0 0] start $starts {
        lassign [expr {$name eq "settled" ? $settled_cycles : $check_cycles}] first last
        set a [dict get $start amplitude]
        if {$name in {third twothirds settled}} {
            lappend expected [model::curve_at $params $a]
        }
        set want [lindex $expected [lsearch $names $name]]
        set ipre [expr {$a / [dict get $want gain]}]
        set rows [model::tran check_$name [lsearch $names $name] $code $ipre [dict get $start dc] $last $deten \
                      [dict filter $start key pc vpk vrf vo1 vo2]]
        dict set measured $name [model::tran_figures $rows $first $last]
        dict set measured $name expected $want
    }
    foreach name $names {
        set figures [dict get $measured $name]
        set want [dict get $figures expected]
        dict set checks check_${name}_amplitude [dict get $figures amplitude]
        dict set checks check_${name}_rn_tran [dict get $figures rn]
        dict set checks check_${name}_rn_fold [dict get $want rn]
        dict set checks check_${name}_f_tran [dict get $figures f]
        dict set checks check_${name}_f_fold [dict get $want f]
        dict set checks check_${name}_rn_error_ohm [expr {[dict get $want rn] - [dict get $figures rn]}]
        dict set checks check_${name}_rn_error_pct \
            [expr {100.0 * ([dict get $want rn] - [dict get $figures rn]) / [dict get $figures rn]}]
        dict set checks check_${name}_f_error_ppm \
            [expr {1e6 * ([dict get $want f] - [dict get $figures f]) / [dict get $figures f]}]
        dict set checks check_${name}_pc_drift_mv [expr {1e3 * [dict get $figures pc_drift]}]
        dict set checks check_${name}_pc_v [dict get $figures pc]
        dict set checks check_${name}_core_ua [expr {1e6 * [dict get $figures core]}]
    }

    # The fold holds RN near the regulated point but not its frequency,
    # which the core's large swing pulls lower. The curve takes the
    # transients' frequencies at a third, two thirds and all of the way from
    # the trip, joined by straight lines from none at the trip and held
    # beyond the regulated point.
    set at [list $trip]
    set errors [list 0.0]
    foreach name {third twothirds settled} {
        set a [dict get $measured $name amplitude]
        set error [expr {[dict get $measured $name f]
                         - [model::interpolate $amplitudes [dict get $params curve_frequency] $a]}]
        if {$a <= [lindex $at end]} { error "the $name check did not reach a larger amplitude" }
        lappend at $a
        lappend errors $error
        dict set checks ${name}_correction_ppm [expr {1e6 * $error / [dict get $measured $name f]}]
    }
    dict set params curve_frequency [lmap a $amplitudes f [dict get $params curve_frequency] {
        expr {$a <= $trip ? $f : $f + [model::interpolate $at $errors $a]}
    }]
    dict create params $params checks $checks
}

# Angles in radians with steps of more than pi taken the short way round.
proc model::unwrap {angles} {
    variable pi
    set result {}
    set previous ""
    foreach angle $angles {
        if {![string is double -strict $angle]} { error "not an angle: $angle" }
        if {$previous ne ""} {
            while {$angle - $previous > $pi} { set angle [expr {$angle - 2.0 * $pi}] }
            while {$previous - $angle > $pi} { set angle [expr {$angle + 2.0 * $pi}] }
        }
        lappend result $angle
        set previous $angle
    }
    return $result
}

# XO's phasor over XI's for a drive level at amplitude a: the small-signal
# ratio below the first of the amplitudes, the ratios interpolated between
# them, and held beyond the last.
proc model::drive_ratio {a amplitudes ratios small} {
    if {$a < [lindex $amplitudes 0]} { return $small }
    list [model::interpolate $amplitudes [lmap ratio $ratios {lindex $ratio 0}] $a] \
         [model::interpolate $amplitudes [lmap ratio $ratios {lindex $ratio 1}] $a]
}

# RN, gain and frequency of the nominal curve of params at amplitude a.
proc model::curve_at {params a} {
    set amplitudes [dict get $params curve_amplitude]
    dict create amplitude $a \
        rn [model::interpolate $amplitudes [dict get $params curve_rn] $a] \
        gain [model::interpolate $amplitudes [dict get $params curve_gain] $a] \
        f [model::interpolate $amplitudes [dict get $params curve_frequency] $a]
}

# ---- parameter file -------------------------------------------------------

# Scalars as "name value", lists as "name index value", under a header of
# comment lines.
proc model::write_params {path params header} {
    set fh [open $path w]
    foreach line $header { puts $fh "# $line" }
    dict for {name value} $params {
        if {[llength $value] == 1} {
            puts $fh [format "%-20s %.10g" $name $value]
        } else {
            set index 0
            foreach item $value {
                puts $fh [format "%-20s %2d %.10g" $name $index $item]
                incr index
            }
        }
    }
    close $fh
}

# ---- model run ------------------------------------------------------------

# Compiles the model with the loop logic into folder dir and runs it on a
# parameter file, writing its start-up record there. Returns the figures it
# printed as a dict.
proc model::simulate {params_path dir} {
    set vvp [file join $dir cisvel_model.vvp]
    set sources [list [file join $bench::root model cisvel_model.sv] \
                     [file join $bench::root rtl cisvel_loop.sv]]
    if {[catch {exec iverilog -g2012 -Wall -s cisvel_model -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set record [file join $dir model_record.txt]
    if {[catch {exec vvp -n $vvp +params=$params_path +record=$record 2>@1} output]} {
        error "the model failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "the model printed $name = $value" }
            dict set figures $name $value
        }
    }
    foreach name {startup_us energy_nj} {
        if {![dict exists $figures $name]} { error "the model printed no $name:\n$output" }
    }
    return $figures
}

# ---- envelope fit ---------------------------------------------------------

# Envelope time constant of column col of rows {t ...}, from the peaks and
# troughs of each cycle after the first skip ones. A cycle runs from one
# rising crossing of the mean to the next; its amplitude is half its
# peak-to-peak, each extreme refined by a parabola through the samples
# around it. The growth rate is the least-squares slope of ln(amplitude)
# against time. Returns {tau growth cycles}, tau negative for a decay.
proc model::envelope_tau {rows col {skip 0}} {
    set count [llength $rows]
    if {$count < 20} { error "too few points for an envelope" }
    set sum 0.0
    foreach row $rows {
        if {[llength $row] <= $col} { error "row without column $col: $row" }
        foreach value [list [lindex $row 0] [lindex $row $col]] {
            if {![string is double -strict $value]} { error "not a number: $value" }
        }
        set sum [expr {$sum + [lindex $row $col]}]
    }
    set mean [expr {$sum / $count}]
    set rises {}
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $rows [expr {$i - 1}] $col]
        set v1 [lindex $rows $i $col]
        if {$v0 < $mean && $v1 >= $mean} { lappend rises $i }
    }

    set points {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set high {}
        set low {}
        for {set i $start} {$i < $stop} {incr i} {
            set v [lindex $rows $i $col]
            if {$high eq "" || $v > [lindex $rows $high $col]} { set high $i }
            if {$low eq "" || $v < [lindex $rows $low $col]} { set low $i }
        }
        lassign [model::vertex $rows $col $high] tp peak
        lassign [model::vertex $rows $col $low] - trough
        set amplitude [expr {0.5 * ($peak - $trough)}]
        if {$amplitude <= 0} { error "a cycle without swing at [lindex $rows $start 0]" }
        lappend points [list $tp [expr {log($amplitude)}]]
    }
    set points [lrange $points $skip end]
    set n [llength $points]
    if {$n < 10} { error "fewer than 10 cycles for an envelope" }

    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set t0 [lindex $points 0 0]
    foreach point $points {
        lassign $point t y
        set x [expr {$t - $t0}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set growth [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$growth == 0.0} { error "the envelope neither grows nor decays" }
    list [expr {1.0 / $growth}] $growth $n
}

# Time and value of the vertex of the parabola through samples i-1, i, i+1
# of column col, or sample i itself at the ends or where the three are in line.
proc model::vertex {rows col i} {
    set t [lindex $rows $i 0]
    set v [lindex $rows $i $col]
    if {$i < 1 || $i + 1 >= [llength $rows]} { return [list $t $v] }
    set ta [lindex $rows [expr {$i - 1}] 0]
    set va [lindex $rows [expr {$i - 1}] $col]
    set tb [lindex $rows [expr {$i + 1}] 0]
    set vb [lindex $rows [expr {$i + 1}] $col]
    set h [expr {0.5 * ($tb - $ta)}]
    set curvature [expr {$va - 2.0 * $v + $vb}]
    if {$curvature == 0.0} { return [list $t $v] }
    set shift [expr {0.5 * ($va - $vb) / $curvature}]
    list [expr {$t + $shift * $h}] [expr {$v - 0.25 * ($va - $vb) * $shift}]
}
