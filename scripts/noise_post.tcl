#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise_post.tcl  --  phase-noise estimate at 100 kHz offset
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] bench.tcl]

set dir $env(SIGNOFF_DIR)
set gain [xtal::read_table [file join $dir noise_gain] 6]
lassign [xtal::arm_resonance [lmap row $gain {lrange $row 0 2}]] f rn
set volts_per_amp [bench::magnitude_at $gain $f 4 5]

# density at the oscillation frequency
set density [xtal::read_table [file join $dir noise_density] 2]
set en [bench::magnitude_at [lmap row $density {list [lindex $row 0] [lindex $row 1] 0.0}] $f 1 2]

# The carrier is taken at the lowest regulated amplitude that the row
# reg_amplitude admits, so the estimate bounds the noise from above.
set amplitude 0.1725
set im [expr {$amplitude / $volts_per_amp}]

# floor from XO's own density
set node [xtal::read_table [file join $dir noise_xo] 2]
set vn [bench::magnitude_at [lmap row $node {list [lindex $row 0] [lindex $row 1] 0.0}] $f 1 2]

# squarer's own density at its switching point, referred to XO
set squarer [xtal::read_table [file join $dir noise_squarer] 2]
set vsq [bench::magnitude_at [lmap row $squarer {list [lindex $row 0] [lindex $row 1] 0.0}] $f 1 2]

puts "method: estimate from .noise, no periodic noise analysis"
puts [format "en_nv = %.3f" [expr {1e9 * $en}]]
puts [format "im_ua = %.1f" [expr {1e6 * $im}]]
puts [format "vn_xo_nv = %.3f" [expr {1e9 * $vn}]]
puts [format "vn_sq_nv = %.3f" [expr {1e9 * $vsq}]]
puts [format "pn100k_dbc = %.1f" [xtal::phase_noise $en $im [list $vn $vsq] $amplitude 100e3]]
