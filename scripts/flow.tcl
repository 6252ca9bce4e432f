#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl  --  stock OpenROAD flow of the loop logic
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/flow.tcl  (from the sign-off's command bench, or alone
# into build/flow)

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow::slurp {name} {
    if {![file exists $name]} { error "missing $name" }
    set fh [open $name r]
    set text [read $fh]
    close $fh
    return $text
}

# Violations left by the detailed router. Its report lists each DRC
# violation and must agree with the count in its metrics, which also hold
# the antenna count.
proc flow::route_violations {report metrics} {
    set listed [regexp -all -line {^\s*violation type:} [flow::slurp $report]]
    set json [flow::slurp $metrics]
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $json -> drc]} {
        error "$metrics gives no DRC count"
    }
    set antenna [regexp -all -inline {"detailedroute__antenna__violating__nets"\s*:\s*(\d+)} $json]
    if {$antenna eq ""} { error "$metrics gives no antenna count" }
    if {$drc != $listed} {
        error "$metrics counts $drc DRC violations and $report lists $listed"
    }
    return [expr {$drc + [lindex $antenna end]}]
}

# Clock gates in the routed netlist. The loop has no latch of its own, so a
# latch cell means that a gate was built from parts.
proc flow::clock_gates {netlist} {
    set text [flow::slurp $netlist]
    set latches [regexp -all -line {^\s*sg13g2_dl\w*\s} $text]
    if {$latches > 0} { error "$netlist holds $latches latch cells beside the clock gates" }
    set gates [regexp -all -line {^\s*sg13g2_lgcp_1\s} $text]
    if {$gates == 0} { error "$netlist holds no sg13g2_lgcp_1" }
    return $gates
}

# Figures printed once each as "name = number"
proc flow::figures {text names} {
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $matches] != 2} { error "expected one line '$name = ...'" }
        set value [lindex $matches 1]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

proc flow::worst {values} {
    if {[llength $values] == 0} { error "no slack to compare" }
    return [tcl::mathfunc::min {*}$values]
}

proc flow::tail {name {count 15}} {
    if {![file exists $name]} { return "" }
    return [join [lrange [split [string trimright [flow::slurp $name]] \n] end-[expr {$count - 1}] end] \n]
}

# Whole flow into dir, fresh. Returns the minutes taken.
proc flow::run {dir cores} {
    variable root
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    foreach folder {logs objects reports results} {
        file delete -force [file join $dir $folder]
    }
    set log [file join $dir flow.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set failed [catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$dir NUM_CORES=$cores >& $log
    }]
    cd $here
    if {$failed} { error "flow failed, end of $log:\n[flow::tail $log]" }
    return [expr {([clock milliseconds] - $start) / 60000.0}]
}

# OpenSTA on the routed database, one corner at a time
proc flow::slack {dir corner lib} {
    variable root
    set results [file join $dir results ihp-sg13g2 cisvel_loop base]
    set ::env(SLACK_ODB)  [file join $results 6_final.odb]
    set ::env(SLACK_SPEF) [file join $results 6_final.spef]
    set ::env(SLACK_SDC)  [file join $root flow cisvel_loop.sdc]
    set ::env(SLACK_LIB)  [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib $lib]
    set log [file join $dir slack_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow slack.tcl] >& $log}]} {
        error "OpenSTA failed at the $corner corner, end of $log:\n[flow::tail $log]"
    }
    set result [flow::figures [flow::slurp $log] {
        constraint_warnings limit_violations setup_slack_ns hold_slack_ns
    }]
    if {[dict get $result constraint_warnings] != 0} {
        error "the constraints leave paths out at the $corner corner (see $log)"
    }
    return $result
}

proc flow::main {} {
    variable root
    variable corners
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build flow]
    }
    file mkdir $dir
    set cores 2
    if {[info exists ::env(FLOW_CORES)]} { set cores $::env(FLOW_CORES) }

    set minutes [flow::run $dir $cores]
    set reports [file join $dir reports ihp-sg13g2 cisvel_loop base]
    set logs [file join $dir logs ihp-sg13g2 cisvel_loop base]
    set gates [flow::clock_gates [file join $dir results ihp-sg13g2 cisvel_loop base 6_final.v]]
    set violations [flow::route_violations [file join $reports 5_route_drc.rpt] \
                        [file join $logs 5_2_route.json]]

    set setup {}
    set hold {}
    set limits 0
    foreach {corner lib} $corners {
        set result [flow::slack $dir $corner $lib]
        lappend setup [dict get $result setup_slack_ns]
        lappend hold [dict get $result hold_slack_ns]
        incr limits [dict get $result limit_violations]
        puts "setup_slack_${corner}_ns = [dict get $result setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $result hold_slack_ns]"
    }

    puts "flow_minutes = [format %.2f $minutes]"
    puts "clock_gates = $gates"
    puts "limit_violations = $limits"
    puts "route_violations = $violations"
    puts "setup_slack_ns = [flow::worst $setup]"
    puts "hold_slack_ns = [flow::worst $hold]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
