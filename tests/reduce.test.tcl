# ---------------------------------------------------------------------------
# reduce.test.tcl  --  tests of the extracted-bank reduction
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts reduce_extracted.tcl]

proc case {name} {
    set fh [open [file join [file dirname [info script]] cases $name] r]
    set text [read $fh]
    close $fh
    return $text
}

proc capacitor {text net} {
    foreach line [split $text \n] {
        if {[regexp "^Clump\\d+ [string map {[ \\[ ] \\]} $net] VSS (\\S+)$" $line -> value]} { return $value }
    }
    return none
}

# ---- couplings ------------------------------------------------------------

test couplings-lumped {each end of a coupling to a control line gets its value to ground} -body {
    set text [reduce::couplings [case reduce_bank.spice] VSS {^T\d+$}]
    list [capacitor $text T0] [capacitor $text T1] [capacitor $text b0] [capacitor $text b1]
} -result {5e-17 2e-17 none 3e-17}

test couplings-kept {couplings between plates or to XI and ground stay} -body {
    set text [reduce::couplings [case reduce_bank.spice] VSS {^T\d+$}]
    list [regexp -line {^C3 XI b0 1e-15$} $text] [regexp -line {^C4 b0 VSS 4e-15$} $text] \
        [regexp -line {^C2 b0 b1 1e-16$} $text] [regexp -line {^C0 } $text] [regexp -line {^C1 } $text]
} -result {1 1 1 0 0}

test couplings-ground-case {ground matches in either case} -body {
    set text [reduce::couplings ".subckt b VSS T0\nC0 T0 vss 1e-15\n.ends b" VSS {^T\d+$}]
    list [regexp -line {^C0 T0 vss 1e-15$} $text] [regexp {Clump} $text]
} -result {1 0}

test couplings-garbled {a capacitor line with five fields fails} -body {
    reduce::couplings [case reduce_garbled.spice] VSS {^T\d+$}
} -returnCodes error -match glob -result {*not understood*}

# ---- fingers --------------------------------------------------------------

test fingers-merged {two fingers in either orientation become one device} -body {
    set text [reduce::merge_fingers [case reduce_bank.spice]]
    set lines [regexp -all -inline -line {^X\S+ \S+ T0 .*$} $text]
    list [llength $lines] [regexp {w=4e-06} $lines] [regexp {ng=2} $lines] \
        [regexp {VSS T0 b0 VSS .*ad=1.36e-12 pd=9.36e-06 as=7.6e-13 ps=4.76e-06} $lines]
} -result {1 1 1 1}

test fingers-single {a single finger keeps its own areas, continuation joined} -body {
    set text [reduce::merge_fingers [case reduce_bank.spice]]
    regexp -line {^X3 VSS T1 b1 VSS sg13_lv_nmos ad=6.8e-13 pd=4.68e-06 as=3.8e-13 ps=2.38e-06 w=2e-06 l=0.13u pre_layout=0 ng=1$} $text
} -result 1

test fingers-garbled {a MOS parameter without a value fails} -body {
    reduce::merge_fingers ".subckt b VSS\nX1 VSS g d VSS sg13_lv_nmos w=2u l\n.ends b"
} -returnCodes error -match glob -result {*not understood*}

test number-suffix {scale suffixes read as SPICE numbers} -body {
    list [reduce::si 0.68p] [reduce::si 2u] [reduce::si 1e-15]
} -result {6.8e-13 2e-6 1e-15}

test number-garbled {a value that is no number fails} -body {
    reduce::si 2x
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
