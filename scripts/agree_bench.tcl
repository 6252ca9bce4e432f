#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# agree_bench.tcl  --  model envelope against a 400-cycle transistor run
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] model_params.tcl]

set started [clock milliseconds]
set dir [bench::prepare]
set vdd [bench::env SIGNOFF_VDD]
set cycles 400
set skip 10

# Preset amplitude on XI. From 5 mV the envelope ends near 12 mV, where the
# core's compression moves RN by well under 1%.
set amplitude 0.005

# ---- model ----------------------------------------------------------------

lassign [model::ac agree_ac {0 0 0 0} {} 0] codes
set small [dict get $codes 0 small]
set tau_model [expr {2.0 * $model::lm / ([dict get $small rn] - $model::rm)}]

# ---- transistors ----------------------------------------------------------

set found [bench::gain]
set ipre [expr {$amplitude / [dict get $small gain]}]
set rows [model::tran agree 0 0 $ipre [dict get $found xo_dc] $cycles $vdd]
lassign [model::envelope_tau $rows 1 $skip] tau_tran growth count

puts [format "tau_model_us = %.3f" [expr {1e6 * $tau_model}]]
puts [format "tau_tran_us = %.3f" [expr {1e6 * $tau_tran}]]
puts [format "tau_error_pct = %.2f" [expr {100.0 * abs($tau_model - $tau_tran) / $tau_tran}]]
puts [format "rn_model_ohm = %.2f" [dict get $small rn]]
puts [format "rn_tran_ohm = %.2f" [expr {$model::rm + 2.0 * $model::lm * $growth}]]
puts "cycles_fitted = $count"
puts [format "start_mv = %.3f" [expr {1e3 * [wave::amplitude $rows 1 0 [expr {20 / 24e6}]]}]]
puts [format "bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
