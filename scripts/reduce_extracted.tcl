#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# reduce_extracted.tcl  --  extracted bank reduced for transient benches
# ---------------------------------------------------------------------------

namespace eval reduce {}

# Netlist lines with continuations joined.
proc reduce::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Every capacitor with one end on a quiet net (a line held by its driver,
# matched by the regular expression quiet) and the other off ground is
# replaced by its value to ground at each end, summed per net. Returns the
# new netlist text.
proc reduce::couplings {text ground quiet} {
    set out {}
    set lumped {}
    set order {}
    foreach line [reduce::lines $text] {
        if {![regexp -nocase {^c} $line]} {
            if {[regexp -nocase {^\.ends} $line]} {
                set index 0
                foreach net $order {
                    lappend out [format "Clump%d %s %s %.6g" $index $net $ground [dict get $lumped $net]]
                    incr index
                }
                set order {}
                set lumped {}
            }
            lappend out $line
            continue
        }
        if {[llength $line] != 4} { error "capacitor line not understood: $line" }
        lassign $line name a b value
        if {![string is double -strict $value]} { error "capacitor value not a number: $line" }
        set grounded [expr {[string equal -nocase $a $ground] || [string equal -nocase $b $ground]}]
        set still [expr {![regexp $quiet $a] && ![regexp $quiet $b]}]
        if {$grounded || $still} {
            lappend out $line
            continue
        }
        foreach net [list $a $b] {
            if {![dict exists $lumped $net]} {
                dict set lumped $net 0.0
                lappend order $net
            }
            dict set lumped $net [expr {[dict get $lumped $net] + $value}]
        }
    }
    if {[llength $order] > 0} { error "capacitors after the last .ends" }
    return [join $out \n]
}

# Parallel fingers of one MOS (same gate, bulk, model and length, drain and
# source on the same two nets in either order) become one device with ng
# fingers, the summed width, and each net's junction area and perimeter.
proc reduce::merge_fingers {text} {
    set out {}
    set groups {}
    set order {}
    foreach line [reduce::lines $text] {
        if {![regexp -nocase {^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+mos)\s+(.*)$} \
                  $line -> drain gate source bulk model rest]} {
            if {[regexp -nocase {^\.ends} $line]} {
                foreach key $order { lappend out [reduce::finger_line [dict get $groups $key]] }
                set groups {}
                set order {}
            }
            lappend out $line
            continue
        }
        set params [dict create]
        foreach item $rest {
            if {![regexp {^([a-z_]+)=(\S+)$} $item -> key value]} { error "MOS parameter not understood: $line" }
            dict set params $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} { error "MOS line without $key: $line" }
        }
        set ends [lsort [list $drain $source]]
        set key [list $ends $gate $bulk $model [dict get $params l]]
        set finger [dict create $drain [list [reduce::si [dict get $params ad]] [reduce::si [dict get $params pd]]] \
                                $source [list [reduce::si [dict get $params as]] [reduce::si [dict get $params ps]]]]
        if {$drain eq $source} { error "MOS with drain and source on one net: $line" }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [lindex $line 0] ends $ends gate $gate bulk $bulk \
                model $model params $params width 0.0 fingers 0 \
                area [dict create [lindex $ends 0] {0.0 0.0} [lindex $ends 1] {0.0 0.0}]]
        }
        set group [dict get $groups $key]
        dict set group width [expr {[dict get $group width] + [reduce::si [dict get $params w]]}]
        dict incr group fingers
        foreach net $ends {
            lassign [dict get $group area $net] area perimeter
            lassign [dict get $finger $net] a p
            dict set group area $net [list [expr {$area + $a}] [expr {$perimeter + $p}]]
        }
        dict set groups $key $group
    }
    if {[llength $order] > 0} { error "devices after the last .ends" }
    return [join $out \n]
}

proc reduce::finger_line {group} {
    lassign [dict get $group ends] drain source
    lassign [dict get $group area $drain] ad pd
    lassign [dict get $group area $source] as ps
    set params [dict get $group params]
    dict set params w [format %.6g [dict get $group width]]
    dict set params ng [dict get $group fingers]
    dict set params ad [format %.6g $ad]
    dict set params pd [format %.6g $pd]
    dict set params as [format %.6g $as]
    dict set params ps [format %.6g $ps]
    set items [lmap {key value} $params {string cat $key = $value}]
    return "[dict get $group name] $drain [dict get $group gate] $source [dict get $group bulk] [dict get $group model] [join $items { }]"
}

# A SPICE number with an optional scale suffix.
proc reduce::si {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $value -> number suffix] && [string is double -strict $number]} {
        if {$suffix eq ""} { return $number }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "not a number: $value"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv input output ground quiet
    if {$quiet eq ""} { error "usage: reduce_extracted.tcl IN OUT GROUND QUIET" }
    set fh [open $input r]
    set text [read $fh]
    close $fh
    set fh [open $output w]
    puts $fh "* $output: written by scripts/reduce_extracted.tcl from $input; do not edit"
    puts -nonewline $fh [reduce::merge_fingers [reduce::couplings $text $ground $quiet]]
    close $fh
}
