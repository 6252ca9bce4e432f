#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# alcloop_bench.tcl  --  phase margin of the amplitude regulation loop
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] alcloop.tcl]

set started [clock milliseconds]
set dir [bench::prepare]
set period $alcloop::period
set lm $xtal::lm
set rm [alcloop::arm_resistance [file join $bench::root benches board.spice]]
set codes [list 0 [bench::nom] 63]

# ---- timing of the drive runs ----------------------------------------------

# The first level settles with the self-bias servo on, then runs free for
# 60 cycles before the 2% step; the second level is held for 260 cycles,
# long enough for the self-bias tail to come within 1% of its end. A run
# whose point lies up to a quarter of the step outside its levels is kept.
# The drive starts 10% high for 60 cycles, because the core current settles
# faster rising from I_min than falling from I_max at code 0.
set kick_cycles  60
set kick         1.1
set servo_cycles 240
set step_cycles  300
set run_cycles   560
set span_cycles  10
set step_ratio   0.02
set settle_bound 0.01
set outside      0.25

# The search starts in the middle of the regulated amplitudes seen over the
# corners and codes (247 to 270 mV) and moves the arm current by at most 6%
# a round, in at most four rounds. The first target is turned into an arm
# current by XI's gain at I_max. At code 0 the core's gm loads XI through
# Cp enough that the gain at the regulated current is about 12% higher, so
# code 0 starts 10% lower.
set start_amplitude 0.255
set start_low_code  0.9
set move_limit      0.06
set rounds          4

# ---- load of the bank, detector and squarer ---------------------------------

bench::run alcloop_load {} benches/alcloop_load.spice
foreach code $codes {
    lassign [alcloop::read_row [file join $dir load_xi_$code] 6] - g11 b11 - g21 b21
    lassign [alcloop::read_row [file join $dir load_xo_$code] 6] - g12 b12 - g22 b22
    dict set standin $code [alcloop::standin [list $g11 $b11] [list $g12 $b12] [list $g22 $b22]]
}

# ---- operating point and step, by rounds ---------------------------------

# Each run steps the arm current by 2% about a guess. The regulated point is
# where RN falls to Rm, and a run whose levels bracket it is kept. The first
# round sets its drive from XI's amplitude, the later ones from the arm
# current that the last round puts at the point.
set pending $codes
set drive [dict create]
set seen [dict create]
for {set round 1} {$round <= $rounds && [llength $pending] > 0} {incr round} {
    set jobs {}
    foreach code $pending {
        set params [dict merge [dict get $standin $code] [dict create \
            tlevel [expr {$step_cycles * $period}] tkick [expr {$kick_cycles * $period}] kick $kick \
            tservo [expr {$servo_cycles * $period}] \
            cycles $run_cycles tag [expr {100 * $round + $code}]]]
        if {$round == 1} {
            set first [expr {$start_amplitude * (1.0 - 0.5 * $step_ratio)}]
            if {$code == 0} { set first [expr {$start_low_code * $first}] }
            dict set params afirst $first
            dict set params astep [expr {$step_ratio * $first}]
            dict set params ifirst 0
            dict set params istep 0
            dict set seen $code {}
        } else {
            set first [expr {[dict get $drive $code] * (1.0 - 0.5 * $step_ratio)}]
            dict set params afirst 0
            dict set params astep 0
            dict set params ifirst $first
            dict set params istep [expr {$step_ratio * $first}]
        }
        lappend jobs alcloop_drive_${code}_$round $params benches/alcloop_drive.spice
    }
    set logs [bench::run_parallel $jobs]

    set next {}
    foreach code $pending log $logs {
        set tag [expr {100 * $round + $code}]
        set first [bench::printed $log drive_first_a]
        set step [bench::printed $log drive_step_a]
        set wave [xtal::read_table [file join $dir drive_$tag] 8]
        set cycles [alcloop::cycle_rows [lmap row $wave {list [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 5]}] \
                        [list [expr {$step_cycles * $period}] $first $step 2]]
        set tstep [expr {$step_cycles * $period}]
        set tend [expr {$run_cycles * $period}]
        set span [expr {$span_cycles * $period}]
        set low [concat [expr {log($first)}] [lrange [alcloop::mean_of $cycles [expr {$tstep - $span}] $tstep] 1 3]]
        set high [concat [expr {log($first + $step)}] [lrange [alcloop::mean_of $cycles [expr {$tend - $span}] $tend] 1 3]]
        lassign [alcloop::crossing $low $high $rm] point fraction
        puts [format "round%d_code%d_fraction = %.3f" $round $code $fraction]

        # Near the regulated point at code 0 the core's gm, acting on XI
        # through Cp, makes the fixture's own current loop nearly unstable,
        # and a level 1% or more away can creep for microseconds. A run
        # whose levels have not settled is centred again on its crossing.
        set moved [expr {abs([lindex $high 2] - [lindex $low 2])}]
        set settled [expr {![catch {
            alcloop::check_settled $cycles 2 $tstep $span [expr {$settle_bound * $moved}]
            alcloop::check_settled $cycles 2 $tend $span [expr {$settle_bound * $moved}]
        }]}]
        if {!$settled && $fraction >= -1.0 && $fraction <= 2.0} {
            dict set drive $code [expr {exp([lindex $point 0])}]
            lappend next $code
            continue
        }
        if {$settled && $fraction >= -$outside && $fraction <= 1.0 + $outside} {
            dict set found $code [dict create cycles $cycles low [lrange $low 1 end] high [lrange $high 1 end] \
                                      amplitude [lindex $point 1] current [lindex $point 2] drive [list $first $step]]
            continue
        }
        dict lappend seen $code [list [lindex $low 0] [lindex $low end]] [list [lindex $high 0] [lindex $high end]]
        set guess [alcloop::next_drive [dict get $seen $code] $rm [expr {log(1.0 + $move_limit)}]]
        dict set drive $code [expr {exp($guess)}]
        lappend next $code
    }
    set pending $next
}
if {[llength $pending] > 0} {
    error "no regulated point found in $rounds rounds at codes [join $pending {, }]"
}

# ---- RN against core current, forced, on the analog top ---------------------

set jobs {}
foreach code $codes {
    set current [dict get $found $code current]
    lappend jobs alcloop_ac_$code [dict create code $code i_low [expr {0.9 * $current}] \
                                      i_high [expr {1.1 * $current}]] benches/alcloop_ac.spice
}
set logs [bench::run_parallel $jobs]
foreach code $codes log $logs {
    foreach point {low high} {
        lassign [xtal::arm_resonance [xtal::read_table [file join $dir acz_${point}_$code] 3]] - rn
        dict set found $code rn_$point $rn
        dict set found $code i_$point [bench::printed $log current_$point]
    }
}

# ---- loop gain per code ---------------------------------------------------

set margins [dict create]
set crossovers [dict create]
foreach code $codes {
    set point [dict get $found $code]
    set cycles [dict get $point cycles]
    set tstep [expr {$step_cycles * $period}]
    set span [expr {$span_cycles * $period}]

    # the core current's step response, and its drift at both ends
    lassign [alcloop::step_response $cycles 2 $tstep $span] response before after
    set moved [expr {$after - $before}]
    alcloop::check_settled $cycles 2 $tstep $span [expr {$settle_bound * abs($moved)}]
    alcloop::check_settled $cycles 2 [expr {$run_cycles * $period}] $span [expr {$settle_bound * abs($moved)}]
    lassign [dict get $point low] a_low i_low rn_low
    lassign [dict get $point high] a_high i_high rn_high
    set slope [expr {($i_high - $i_low) / ($a_high - $a_low)}]
    if {$slope >= 0} { error "the core current does not fall as XI grows at code $code" }

    set drn [expr {([dict get $point rn_high] - [dict get $point rn_low]) /
                   ([dict get $point i_high] - [dict get $point i_low])}]
    set amplitude [dict get $point amplitude]
    set k [expr {$amplitude * $drn * abs($slope) / (2.0 * $lm)}]
    lassign [alcloop::margin $k $response] fc pm

    # The same loop from the large-signal RN of the step, against the arm
    # current that the envelope carries. This one holds the core's own
    # compression at a fixed current, and XI's amplitude moving with the
    # core's gm at a fixed arm current.
    lassign [alcloop::step_response $cycles 3 $tstep $span] response_rn
    lassign [dict get $point drive] drive_first drive_step
    set k_ls [expr {($rn_low - $rn_high) / log(1.0 + $drive_step / $drive_first) / (2.0 * $lm)}]
    lassign [alcloop::margin $k_ls $response_rn] fc_ls pm_ls

    set kick [alcloop::kick_overshoot $k $response]
    set kick_ls [alcloop::kick_overshoot $k_ls $response_rn]

    puts [format "code%d_amp_mv = %.2f" $code [expr {1e3 * $amplitude}]]
    puts [format "code%d_level_low_ua = %.2f" $code [expr {1e6 * $i_low}]]
    puts [format "code%d_level_high_ua = %.2f" $code [expr {1e6 * $i_high}]]
    puts [format "code%d_current_ua = %.2f" $code [expr {1e6 * [dict get $point current]}]]
    puts [format "code%d_di_da_ua_per_mv = %.3f" $code [expr {1e3 * $slope}]]
    puts [format "code%d_drn_di_ohm_per_ua = %.3f" $code [expr {1e-6 * $drn}]]
    puts [format "code%d_k_per_s = %.0f" $code $k]
    puts [format "code%d_fc_khz = %.2f" $code [expr {1e-3 * $fc}]]
    puts [format "code%d_pm_deg = %.1f" $code $pm]
    puts [format "code%d_fc_ls_khz = %.2f" $code [expr {1e-3 * $fc_ls}]]
    puts [format "code%d_pm_ls_deg = %.1f" $code $pm_ls]
    puts [format "code%d_kick_overshoot_pct = %.1f" $code [expr {100.0 * $kick}]]
    puts [format "code%d_kick_overshoot_ls_pct = %.1f" $code [expr {100.0 * $kick_ls}]]
    dict set margins $code $pm
    dict set crossovers $code [expr {-$fc}]
}

lassign [alcloop::lowest $margins] code pm
puts "alc_pm_code = $code"
puts [format "alc_pm_deg = %.1f" $pm]
lassign [alcloop::lowest $crossovers] code fc
puts [format "alc_fc_khz = %.2f" [expr {-1e-3 * $fc}]]
puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
