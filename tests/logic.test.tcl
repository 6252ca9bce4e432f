# ---------------------------------------------------------------------------
# logic.test.tcl  --  tests of the logic bench's figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts logic_bench.tcl]
set cases [file join $here cases]

proc case_text {name} {
    logic::slurp [file join $::cases $name]
}

# ---- testbench figures ----------------------------------------------------

test bench-group {checks and failures of one case group} -body {
    logic::figures [case_text logic_group.log] {checks failures} "logic bench done"
} -result {checks 141 failures 1}

test bench-total {groups add up} -body {
    set group "checks = 7\nfailures = 2\nlogic bench done\n"
    logic::bench_total [list [case_text logic_group.log] $group]
} -result {checks 148 failures 3}

test bench-unfinished {a group that stopped before its closing line fails} -body {
    logic::bench_total [list [case_text logic_group.log] [case_text logic_group_short.log]]
} -returnCodes error -result {the simulation did not reach 'logic bench done'}

test bench-no-check {a group that made no check fails} -body {
    logic::bench_total [list "checks = 0\nfailures = 0\nlogic bench done\n"]
} -returnCodes error -result {a case group made no check}

test bench-none {no group fails} -body {
    logic::bench_total {}
} -returnCodes error -result {no case group ran}

test bench-twice {a count printed twice fails} -body {
    logic::figures "failures = 0\nfailures = 1\nlogic bench done\n" {failures} "logic bench done"
} -returnCodes error -result {expected one line 'failures = N'}

# ---- reset figures --------------------------------------------------------

test reset-read {reset figures of a clean netlist} -body {
    dict get [logic::reset_total [case_text logic_reset.log] 6] reset_x
} -result 0

test reset-garbled {an unknown count that is not a number fails} -body {
    logic::reset_total [case_text logic_reset_garbled.log] 6
} -returnCodes error -result {reset_x is not a count: x}

test reset-lanes {copies that power up known fail} -body {
    logic::reset_total [string map {"lanes_unknown_at_power_up = 6" "lanes_unknown_at_power_up = 4"} \
                            [case_text logic_reset.log]] 6
} -returnCodes error -result {only 4 of 6 netlist copies power up unknown}

# One register without reset stays unknown in the two copies whose clock is
# held low: 20 samples in reset and 50 after, until the clock runs.
test reset-known-answer {a register never reset gives 2 x 70 unknown samples} -body {
    set dir [makeDirectory reset_known]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set vvp [logic::compile $dir unreset logic_reset [list \
        [file join $here logic_reset.sv] \
        [file join $cases loop_cells_unreset.v] \
        [file join $here .. build logic sg13g2_stdcell_functional.v] \
        [file join $kit sg13g2_udp.v]]]
    set result [logic::reset_total [logic::simulate $dir unreset $vvp] 2]
    list [dict get $result reset_x] [dict get $result reset_samples]
} -result {140 1020}

test reset-no-netlist {a missing netlist fails before any count} -body {
    set dir [makeDirectory reset_missing]
    logic::compile $dir missing logic_reset [list [file join $here logic_reset.sv] \
                                                 [file join $cases no_such_netlist.v]]
} -returnCodes error -match glob -result {missing *no_such_netlist.v}

test reset-compile {a netlist that does not compile fails} -body {
    set dir [makeDirectory reset_broken]
    logic::compile $dir broken logic_reset [list [file join $here logic_reset.sv] \
                                               [file join $cases logic_reset.log]]
} -returnCodes error -match glob -result {iverilog failed on broken*}

cleanupTests
