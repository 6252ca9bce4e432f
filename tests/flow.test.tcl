# ---------------------------------------------------------------------------
# flow.test.tcl  --  tests of the flow's routing and slack figures
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts flow.tcl]
set cases [file join $here cases]

# ---- routing --------------------------------------------------------------

test route-listed {two DRC violations and one antenna net} -body {
    flow::route_violations [file join $cases flow_drc_two.rpt] [file join $cases flow_route_two.json]
} -result 3

test route-clean {a report with no violation and zero counts} -body {
    flow::route_violations [file join $cases flow_drc_clean.rpt] [file join $cases flow_route_clean.json]
} -result 0

test route-disagree {a report that disagrees with the metrics fails} -body {
    flow::route_violations [file join $cases flow_drc_clean.rpt] [file join $cases flow_route_two.json]
} -returnCodes error -match glob -result {*counts 2 DRC violations and *lists 0}

test route-no-report {a missing report fails} -body {
    flow::route_violations [file join $cases no_such.rpt] [file join $cases flow_route_clean.json]
} -returnCodes error -match glob -result {missing *}

test route-no-count {metrics without the final DRC count fail} -body {
    flow::route_violations [file join $cases flow_drc_clean.rpt] [file join $cases flow_route_no_count.json]
} -returnCodes error -match glob -result {*gives no DRC count}

# ---- clock gates ----------------------------------------------------------

test gates-kit {both loop gates as the kit's cell} -body {
    flow::clock_gates [file join $cases flow_netlist_gates.v]
} -result 2

test gates-latch {a gate built from a latch and an AND fails} -body {
    flow::clock_gates [file join $cases flow_netlist_latch.v]
} -returnCodes error -match glob -result {*holds 1 latch cells beside the clock gates}

test gates-missing {a missing netlist fails} -body {
    flow::clock_gates [file join $cases no_such.v]
} -returnCodes error -match glob -result {missing *}

# ---- slack ----------------------------------------------------------------

test slack-read {slacks and counts of one corner} -body {
    set result [flow::figures [flow::slurp [file join $cases flow_slack_slow.log]] \
                    {constraint_warnings limit_violations setup_slack_ns hold_slack_ns}]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns] \
         [dict get $result constraint_warnings]
} -result {24.3678 0.2916 0}

test slack-garbled {a slack that is not a number fails} -body {
    flow::figures [flow::slurp [file join $cases flow_slack_garbled.log]] {setup_slack_ns hold_slack_ns}
} -returnCodes error -result {hold_slack_ns is not a number: -nan}

test slack-missing {a missing figure fails} -body {
    flow::figures "setup_slack_ns = 1.0\n" {setup_slack_ns hold_slack_ns}
} -returnCodes error -result {expected one line 'hold_slack_ns = ...'}

test slack-twice {a figure printed twice fails} -body {
    flow::figures "hold_slack_ns = 1.0\nhold_slack_ns = 2.0\n" {hold_slack_ns}
} -returnCodes error -result {expected one line 'hold_slack_ns = ...'}

test worst-order {the worst slack of two corners in either order} -body {
    list [flow::worst {0.2916 0.1233}] [flow::worst {0.1233 0.2916}] \
         [flow::worst {-0.05 0.1233}] [flow::worst {0.1233 -0.05}]
} -result {0.1233 0.1233 -0.05 -0.05}

test worst-empty {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

cleanupTests
