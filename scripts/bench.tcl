# ---------------------------------------------------------------------------
# bench.tcl  --  running ngspice decks for command benches
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] xtal.tcl]
source [file join [file dirname [info script]] wave.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this through the sign-off's command bench"
    }
    return $::env($name)
}

# Run folder with the kit's device libraries and this project on the source path,
# and a copy of the logic hook-up whose d_cosim path points at this project's build.
proc bench::prepare {} {
    variable root
    set dir [bench::env SIGNOFF_DIR]
    set osdi [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set numdgt=10"
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi [file join $osdi $library.osdi]"
    }
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh

    # ngspice lowers the case of the d_cosim path, so it is given as a link
    # in the run folder under a lower-case name
    set vvp [file join $root build logic cisvel_loop_cosim.vvp]
    set link [file join $dir cisvel_loop_cosim.vvp]
    file delete $link
    file link -symbolic $link $vvp
    set fh [open [file join $root spice cisvel_logic.spice] r]
    set text [string map [list {$ROOT/build/logic/cisvel_loop_cosim.vvp} cisvel_loop_cosim.vvp] [read $fh]]
    close $fh
    set fh [open [file join $dir cisvel_logic.spice] w]
    puts -nonewline $fh $text
    close $fh
    return $dir
}

# Write one deck: the sign-off's header and cells, the body, then the
# parameters given. Returns the deck's path.
proc bench::deck {name params body} {
    set dir [bench::env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh "cisvel $name"
    puts $fh ".include [bench::env SIGNOFF_HEADER]"
    puts $fh ".include [bench::env SIGNOFF_NETLIST]"
    puts $fh ".include [file join [bench::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    variable root
    set bodyfile [open [file join $root $body] r]
    puts $fh [read $bodyfile]
    close $bodyfile
    dict for {key value} $params { puts $fh ".param $key=$value" }

    # the control section reads these as vectors; constants only, because
    # ngspice 45 crashed on .csparam lines that named other parameters
    dict for {key value} [dict merge $params [dict create vdd [bench::env SIGNOFF_VDD] nom [bench::nom]]] {
        puts $fh ".csparam $key=$value"
    }
    puts $fh ".end"
    close $fh
    return $deck
}

# The log of a finished run; an ngspice error fails the bench.
proc bench::log {name} {
    set log [file join [bench::env SIGNOFF_DIR] $name.log]
    if {![file readable $log]} { error "ngspice left no log for $name" }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|failed|timestep too small|mismatched xspice} $line]} {
            error "ngspice on $name: $line"
        }
    }
    return $text
}

# Write and run one deck. Returns the log.
proc bench::run {name params body} {
    bench::deck $name $params $body
    set here [pwd]
    cd [bench::env SIGNOFF_DIR]
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$failed} { error "ngspice failed on $name: $message" }
    bench::log $name
}

# Write and run decks {name params body ...}, two at a time. Returns the
# logs in the order given.
proc bench::run_parallel {jobs {width 2}} {
    variable running
    variable failures
    set dir [bench::env SIGNOFF_DIR]
    set names {}
    foreach {name params body} $jobs {
        bench::deck $name $params $body
        lappend names $name
    }
    set failures {}
    for {set first 0} {$first < [llength $names]} {incr first $width} {
        set running 0
        set here [pwd]
        cd $dir
        foreach name [lrange $names $first [expr {$first + $width - 1}]] {
            set log [open $name.log w]
            set pipe [open "|ngspice -b $name.sp 2>@1" r]
            fcopy $pipe $log -command [list bench::finished $name $pipe $log]
            incr running
        }
        cd $here
        while {$running > 0} { vwait ::bench::running }
    }
    if {[llength $failures] > 0} { error "ngspice failed on [join $failures {; }]" }
    lmap name $names { bench::log $name }
}

proc bench::finished {name pipe log bytes {message ""}} {
    variable running
    variable failures
    close $log
    if {[catch {close $pipe} exit] || $message ne ""} { lappend failures "$name: $message$exit" }
    incr running -1
}

# The XI gain |V(XI)/Im| at the arm's resonance for the minimum and nominal
# codes, and XO's DC, from benches/gain.spice.
proc bench::gain {} {
    set dir [bench::env SIGNOFF_DIR]
    set log [bench::run gain {} benches/gain.spice]
    set result [dict create xo_dc [bench::printed $log xo_dc_v]]
    foreach point {min nom} {
        set rows [xtal::read_table [file join $dir gain_$point] 6]
        lassign [xtal::arm_resonance [lmap row $rows {lrange $row 0 2}]] f rn
        dict set result f_$point $f
        dict set result gain_$point [bench::magnitude_at $rows $f 4 5]
    }
    return $result
}

# The gains above and the detector trip at code 0, from benches/trip.spice.
proc bench::trip {} {
    set dir [bench::env SIGNOFF_DIR]
    set result [bench::gain]
    bench::run trip {} benches/trip.spice

    # XI amplitude over the cycle before DET rises
    set wave [xtal::read_table [file join $dir trip_wave] 4]
    set rows [lmap row $wave {list [lindex $row 0] [lindex $row 1] [lindex $row 3]}]
    set vdd [bench::env SIGNOFF_VDD]
    set rise [wave::first_crossing $rows 2 [expr {$vdd / 2.0}] 1]
    dict set result trip [wave::amplitude $rows 1 [expr {$rise - 1 / 24e6}] $rise]
    dict set result rise $rise
    return $result
}

# |re + j im| of columns re, im at frequency f, interpolated between rows.
proc bench::magnitude_at {rows f re im} {
    set previous {}
    foreach row $rows {
        set m [expr {hypot([lindex $row $re], [lindex $row $im])}]
        set x [lindex $row 0]
        if {$previous ne "" && $f >= [lindex $previous 0] && $f <= $x} {
            lassign $previous x0 m0
            return [expr {$m0 + ($m - $m0) * ($f - $x0) / ($x - $x0)}]
        }
        set previous [list $x $m]
    }
    error "frequency $f is outside the sweep"
}

# The trim code of the benches, from the board description.
proc bench::nom {} {
    variable root
    set fh [open [file join $root benches board.spice] r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.param nom=(\d+)\s*$} $text -> nom]} { error "board.spice gives no nom" }
    return $nom
}

# Parameters of the trim pins for a code.
proc bench::trim_params {code} {
    set params {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        dict set params trim$bit [expr {($code >> $bit) & 1}]
    }
    return $params
}

# The named figure that a deck printed as "name = value".
proc bench::printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "the deck printed no $name"
    }
    return $value
}
