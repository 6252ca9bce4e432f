#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic_bench.tcl  --  Icarus testbench and reset test of the loop
# ---------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_bench.tcl  (from the sign-off's command bench, or
# alone into build/logic/bench)

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable groups {exact model_nom model_zero model_top}
}

proc logic::slurp {name} {
    if {![file exists $name]} { error "missing $name" }
    set fh [open $name r]
    set text [read $fh]
    close $fh
    return $text
}

proc logic::tail {name {count 15}} {
    if {![file exists $name]} { return "" }
    return [join [lrange [split [string trimright [logic::slurp $name]] \n] end-[expr {$count - 1}] end] \n]
}

# Whole numbers printed once each as "name = N", after the closing line
# that the simulation prints only when it reached its end
proc logic::figures {text names closing} {
    if {[regexp -all -line "^[string map {. \\.} $closing]\$" $text] != 1} {
        error "the simulation did not reach '$closing'"
    }
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $matches] != 2} { error "expected one line '$name = N'" }
        set value [lindex $matches 1]
        if {![string is digit -strict $value]} { error "$name is not a count: $value" }
        dict set result $name $value
    }
    return $result
}

# Bench figures of the case groups, added up
proc logic::bench_total {texts} {
    if {[llength $texts] == 0} { error "no case group ran" }
    set checks 0
    set failures 0
    foreach text $texts {
        set result [logic::figures $text {checks failures} "logic bench done"]
        if {[dict get $result checks] == 0} { error "a case group made no check" }
        incr checks [dict get $result checks]
        incr failures [dict get $result failures]
    }
    return [dict create checks $checks failures $failures]
}

# Reset figures. Every netlist copy must power up unknown, or the test
# shows nothing about the reset.
proc logic::reset_total {text lanes} {
    set result [logic::figures $text {power_up_x lanes_unknown_at_power_up reset_samples reset_x} \
                    "reset test done"]
    if {[dict get $result lanes_unknown_at_power_up] != $lanes} {
        error "only [dict get $result lanes_unknown_at_power_up] of $lanes netlist copies power up unknown"
    }
    if {[dict get $result reset_samples] == 0} { error "the reset test sampled nothing" }
    return $result
}

proc logic::compile {dir name top files} {
    foreach file $files {
        if {![file exists $file]} { error "missing $file" }
    }
    set vvp [file join $dir $name.vvp]
    set log [file join $dir $name.compile.log]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$files >& $log}] || ![file exists $vvp]} {
        error "iverilog failed on $name, end of $log:\n[logic::tail $log]"
    }
    return $vvp
}

proc logic::simulate {dir name vvp args} {
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n $vvp {*}$args >& $log}]} {
        error "vvp failed on $name, end of $log:\n[logic::tail $log]"
    }
    return [logic::slurp $log]
}

proc logic::main {} {
    variable root
    variable groups
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic bench]
    }
    file mkdir $dir
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

    # Testbench around the model
    set params [file join $root tests cases model_params.txt]
    if {![file exists $params]} { error "missing $params" }
    set vvp [logic::compile $dir logic_bench logic_bench [list \
        [file join $root model cisvel_model.sv] \
        [file join $root rtl cisvel_loop.sv] \
        [file join $root tests logic_bench.sv]]]
    set texts {}
    foreach group $groups {
        set text [logic::simulate $dir $group $vvp +case=$group +params=$params]
        foreach line [split $text \n] {
            if {[string match FAIL* $line]} { puts $line }
        }
        lappend texts $text
    }
    set bench [logic::bench_total $texts]

    # Reset test on the cell netlist
    set vvp [logic::compile $dir logic_reset logic_reset [list \
        [file join $root tests logic_reset.sv] \
        [file join $root build logic cisvel_loop_cells.v] \
        [file join $root build logic sg13g2_stdcell_functional.v] \
        [file join $kit sg13g2_udp.v]]]
    set text [logic::simulate $dir reset $vvp]
    foreach line [split $text \n] {
        if {[string match unknown* $line]} { puts $line }
    }
    set reset [logic::reset_total $text 6]

    puts "checks = [dict get $bench checks]"
    puts "failures = [dict get $bench failures]"
    puts "reset_samples = [dict get $reset reset_samples]"
    puts "reset_x = [dict get $reset reset_x]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
