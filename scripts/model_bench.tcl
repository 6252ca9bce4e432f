#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_bench.tcl  --  start-up and energy from the real-number model
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] model_params.tcl]

set started [clock milliseconds]
set dir [bench::prepare]
set corner [bench::env SIGNOFF_CORNER]

set extracted [model::extract]
set params [dict get $extracted params]
set path [file join $dir model_params.txt]
model::write_params $path $params [list \
    [string repeat - 75] \
    "model_params.txt  --  parameters of the start-up model" \
    [string repeat - 75] \
    "Written by scripts/model_bench.tcl from block runs at corner $corner" \
    "([bench::env SIGNOFF_VDD] V, [bench::env SIGNOFF_TEMP] C) on the cells of the sign-off" \
    "configuration; make model-params copies the tt set to tests/cases."]

set figures [model::simulate $path $dir]

# ---- figures --------------------------------------------------------------

dict for {name value} $figures { puts "$name = $value" }
dict for {name value} [dict get $extracted checks] { puts [format "%s = %.10g" $name $value] }
dict for {name value} $params {
    if {[llength $value] == 1} {
        puts [format "%s = %.6g" $name $value]
    } else {
        set index 0
        foreach item $value {
            puts [format "%s_%d = %.6g" $name $index $item]
            incr index
        }
    }
}
puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]

# ---- regulator drift ------------------------------------------------------

# Every check transient starts with the regulator settled for its preset,
# so PC must hold over the fitted cycles.
foreach name {0 nom third twothirds settled} {
    set drift [expr {1e-3 * [dict get $extracted checks check_${name}_pc_drift_mv]}]
    wave::drift_within "PC in the $name check" $drift $model::pc_bound
}
