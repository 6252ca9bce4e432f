# ---------------------------------------------------------------------------
# plot.test.tcl  --  tests of the datasheet plot generator
# ---------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*
set here [file dirname [info script]]
source [file join $here .. scripts plot.tcl]
set cases [file join $here cases]
set scratch [file join [temporaryDirectory] plot_test_[pid]]
file mkdir $scratch

# ---- axes -----------------------------------------------------------------

test ticks-codes {codes 0 to 63 get steps of 10} -body {
    plot::ticks 0 63
} -result {0.0 70.0 10.0}

test ticks-ppm {a span across zero rounds out to whole steps} -body {
    plot::ticks -182.3 431.9
} -result {-200.0 500.0 100.0}

test ticks-five {a 230 span takes steps of 50} -body {
    plot::ticks 0 230
} -result {0.0 250.0 50.0}

test ticks-flat {a flat series still gets an axis} -body {
    lmap value [plot::ticks 5 5] {format %.1f $value}
} -result {4.4 5.6 0.2}

test ticks-reversed {an axis running down fails} -body {
    plot::ticks 3 1
} -returnCodes error -match glob -result {*down*}

test map-x {a quarter of the x axis} -body {
    format %.1f [plot::map 25 0 100 72 490]
} -result 176.5

test map-y {y runs up the page} -body {
    format %.1f [plot::map 25 0 100 344 36]
} -result 267.0

test label-digits {labels carry the digits of their step} -body {
    list [plot::label 0.02 0.01] [plot::label 200.0 100.0] [plot::label -0.0 0.5]
} -result {0.02 200 0.0}

# ---- tables ---------------------------------------------------------------

test table-record {a model record reads by column name} -body {
    set table [plot::read_table [file join $cases plot_record.csv]]
    list [dict keys $table] [lindex [plot::column $table code] end] \
        [lindex [plot::column $table amplitude] 4]
} -result {{time amplitude code frequency idd} 41 0.12}

test table-missing {a missing file fails} -body {
    plot::read_table [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {no table*}

test table-garbled {a damaged number fails} -body {
    plot::read_table [file join $cases plot_garbled.csv]
} -returnCodes error -match glob -result {*not a number: 24009820.5x}

test table-short {a row cut short fails} -body {
    plot::read_table [file join $cases plot_short.csv]
} -returnCodes error -match glob -result {*expected 4 columns*}

test table-header {numbers in place of a header fail} -body {
    set path [file join $::scratch headless.csv]
    set fh [open $path w]
    puts $fh "0,1\n1,2\n2,3"
    close $fh
    plot::read_table $path
} -returnCodes error -match glob -result {*no header line}

test table-column {an absent column fails} -body {
    plot::column [plot::read_table [file join $cases plot_record.csv]] rn_ohm
} -returnCodes error -result {no column rn_ohm}

# ---- waveforms ------------------------------------------------------------

# pairs {t clk t rdy}: a 40 ns square wave of amplitude 0.1 V times the
# cycle number, RDY rising in cycle 4
proc square_wave {path} {
    set fh [open $path w]
    for {set i 0} {$i < 60} {incr i} {
        set t [expr {$i * 4e-9}]
        set cycle [expr {$i / 10}]
        set clk [expr {($i % 10) < 5 ? 0.1 * $cycle : -0.1 * $cycle}]
        set rdy [expr {$cycle >= 4 ? 1.2 : 0.0}]
        puts $fh "$t $clk $t $rdy"
    }
    close $fh
}

test envelope-cycles {per-cycle high and low of a growing square wave} -body {
    set path [file join $::scratch wave]
    square_wave $path
    set rows [plot::envelope $path 40e-9 1 3]
    set third [lindex $rows 3]
    list [llength $rows] [format %.1f [lindex $third 1]] [format %.1f [lindex $third 2]] \
        [lindex $rows 3 3] [lindex $rows 4 3]
} -result {6 0.3 -0.3 0.0 1.2}

test envelope-missing {a missing waveform fails} -body {
    plot::envelope [file join $::scratch no_wave] 40e-9 1 3
} -returnCodes error -match glob -result {no waveform*}

test envelope-garbled {a damaged line fails} -body {
    set path [file join $::scratch wave_garbled]
    set fh [open $path w]
    puts $fh "0 0.1 0 0\n4e-9 0.1 4e-9 0\n8e-9 nan? 8e-9 0"
    close $fh
    plot::envelope $path 40e-9 1 3
} -returnCodes error -match glob -result {*not a number*}

test thin-spike {thinning keeps a one-point spike and the order in x} -body {
    set xs {}
    set ys {}
    for {set i 0} {$i < 1000} {incr i} {
        lappend xs $i
        lappend ys [expr {$i == 503 ? 10.0 : 0.0}]
    }
    lassign [plot::thin $xs $ys 20] x y
    list [expr {[llength $x] <= 40}] [tcl::mathfunc::max {*}$y] [expr {[lsort -real $x] eq $x}]
} -result {1 10.0 1}

# ---- chart ----------------------------------------------------------------

set two_series [list [dict create label tt x {0 1 2} y {1 2 3}] \
                    [dict create label ss_cold x {0 1 2} y {2 3 5}]]

test svg-parts {one polyline per series, limits dashed, fonts named} -body {
    set path [file join $::scratch parts.svg]
    plot::svg $path $two_series {{4 "limit"}} {title "t" xlabel "x" ylabel "y"}
    set fh [open $path r]
    set text [read $fh]
    close $fh
    list [regexp -all {<polyline[^>]*stroke-width="1.6"} $text] \
        [regexp -all {stroke-dasharray} $text] \
        [regexp -all {font-family="DejaVu Sans"} $text] \
        [regexp {>ss_cold<} $text]
} -result {2 1 1 1}

test svg-empty {no series fails} -body {
    plot::svg [file join $::scratch empty.svg] {} {} {}
} -returnCodes error -match glob -result {nothing to plot*}

test svg-unpaired {x and y of unequal length fail} -body {
    plot::svg [file join $::scratch unpaired.svg] \
        [list [dict create label tt x {0 1 2} y {1 2}]] {} {}
} -returnCodes error -match glob -result {*do not pair up}

test png-size {a chart comes out 640 by 400 and small} -body {
    set png [plot::chart [file join $::scratch chart.png] $two_series {{4 "limit"}} {}]
    list [exec magick identify -format %wx%h $png] [expr {[file size $png] < 60000}]
} -result {640x400 1}

test model-curves {a model record gives four curves} -body {
    set written [plot::model [file join $::scratch model] \
                     [list tt=[file join $::cases plot_record.csv]]]
    lmap png $written { file tail $png }
} -result {model_amplitude.png model_code.png model_idd.png model_frequency.png}

test model-column {a record without the supply current fails} -body {
    set path [file join $::scratch record.csv]
    set fh [open $path w]
    puts $fh "time,amplitude,code,frequency\n0,0.001,0,23999500\n1e-6,0.01,0,23999500"
    close $fh
    plot::model [file join $::scratch short] [list tt=$path]
} -returnCodes error -result {no column idd}

test yaxis-log {a log axis runs over whole decades} -body {
    plot::yaxis {0.003 350} {ylog 1}
} -result {-3.0 3.0 1.0 1}

test yaxis-log-zero {zero on a log axis fails} -body {
    plot::yaxis {0 350} {ylog 1}
} -returnCodes error -match glob -result {*on a log axis}

test table-commented-header {a record whose header is a comment takes given names} -body {
    set path [file join $::scratch startlong_record]
    set fh [open $path w]
    puts $fh "# time_s amplitude_v code_at_least rdy\n5.0e-07 0.00100 0 0\n1.5e-06 0.00200 1 0"
    close $fh
    set table [plot::read_table $path {time_s amplitude_v code_at_least rdy}]
    list [dict keys $table] [plot::column $table code_at_least]
} -result {{time_s amplitude_v code_at_least rdy} {0 1}}

test start-panels {the start curve stacks three panels in a taller figure} -body {
    set png [plot::start [file join $::scratch start.png] 5 \
                 [list tt=[file join $::cases plot_record.csv]]]
    exec magick identify -format %wx%h $png
} -result {640x520}

test table-dash {a window table reads "-" where the clock does not run} -body {
    set path [file join $::scratch windows_dash]
    set fh [open $path w]
    puts $fh "# time_us ppm amplitude_mv pc_v icore_ua\n  2.5 - 0.0 1.2000 228.6\n  7.5 31.20 0.1 0.3400 216.0"
    close $fh
    set table [plot::read_table $path {time_us ppm amplitude_mv pc_v icore_ua} ppm]
    plot::present [plot::column $table time_us] [plot::column $table ppm]
} -result {7.5 31.20}

test table-dash-elsewhere {"-" outside the columns that may miss fails} -body {
    set path [file join $::scratch windows_bad]
    set fh [open $path w]
    puts $fh "# time_us ppm amplitude_mv pc_v icore_ua\n  2.5 - - 1.2000 228.6\n  7.5 31.20 0.1 0.3400 216.0"
    close $fh
    plot::read_table $path {time_us ppm amplitude_mv pc_v icore_ua} ppm
} -returnCodes error -match glob -result {*not a number: -}

test model-error {the clock error is taken against the record's last frequency} -body {
    set path [file join $::scratch error_record.csv]
    set fh [open $path w]
    puts $fh "time,amplitude,code,frequency,idd\n0,0.001,0,24000048,2e-4\n1e-6,0.1,20,24000024,2e-4\n2e-6,0.25,41,24000000,1e-4"
    close $fh
    lmap value [dict get [plot::model_error tt [plot::read_table $path]] y] {format %.3f $value}
} -result {2.000 1.000 0.000}

test svg-clip {with clip, a point beyond the y axis lands on its edge} -body {
    set path [file join $::scratch clip.svg]
    plot::svg $path [list [dict create label tt x {0 1 2} y {0 5 50}]] {} {yrange {0 10} clip 1}
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regexp -inline {points="[^"]*"} $text
} -result {{points="72.5,344.5 281.5,190.5 490.5,36.5"}}

test positive-log {points at zero leave a series for a log axis} -body {
    dict get [plot::positive [dict create label tt x {0 1 2 3} y {0.0 0.0 0.01 0.02}]] x
} -result {2 3}

# a startlong record and window table, XI growing tenfold each 10 us
proc startlong_files {record windows} {
    set fh [open $record w]
    puts $fh "# time_s amplitude_v code_at_least rdy"
    for {set i 0} {$i < 40} {incr i} {
        puts $fh [format "%.4e %.5f %d %d" [expr {($i + 0.6) * 1e-6}] [expr {1e-5 * 10 ** ($i / 10.0)}] \
                      [expr {$i < 30 ? 0 : 40}] [expr {$i >= 35}]]
    }
    close $fh
    set fh [open $windows w]
    puts $fh "# time_us ppm amplitude_mv pc_v icore_ua"
    foreach t {2.5 7.5 12.5 17.5 22.5 27.5 32.5 37.5} ppm {- - 540.00 520.00 300.00 60.00 10.00 0.00} {
        puts $fh [format "%7.1f %9s %7.1f %.4f %7.2f" $t $ppm [expr {0.01 * 10 ** ($t / 10.0)}] 0.35 210.0]
    }
    close $fh
}

test compare-panels {the comparison stacks three panels in a taller figure} -body {
    set record [file join $::scratch startlong_record_ok]
    set windows [file join $::scratch startlong_table_ok]
    startlong_files $record $windows
    set png [plot::compare [file join $::scratch compare.png] 40 tt \
                 [file join $::cases plot_record.csv] $record $windows 0.1]
    exec magick identify -format %wx%h $png
} -result {640x520}

test compare-unclocked {a window table with no clocked window fails} -body {
    set record [file join $::scratch startlong_record_ok]
    set windows [file join $::scratch startlong_table_dead]
    startlong_files $record [file join $::scratch unused]
    set fh [open $windows w]
    puts $fh "# time_us ppm amplitude_mv pc_v icore_ua\n  2.5 - 0.0 1.2 228.6\n  7.5 - 0.0 1.2 228.6"
    close $fh
    plot::compare [file join $::scratch dead.png] 40 tt [file join $::cases plot_record.csv] $record $windows 0.1
} -returnCodes error -match glob -result {*fewer than two clocked windows}

test regulation-curve {amplitude and core current from two corners} -body {
    set windows [file join $::scratch startlong_table_ok]
    set model [file join $::cases plot_record.csv]
    set png [plot::regulation [file join $::scratch regulation.png] 40 \
                 [list tt=$model,$windows ss_hot=$model,$windows]]
    list [exec magick identify -format %wx%h $png] [expr {[file size $png] < 60000}]
} -result {640x400 1}

test regulation-pair {a regulation argument without its window table fails} -body {
    plot::regulation [file join $::scratch regulation.png] 40 [list tt=[file join $::cases plot_record.csv]]
} -returnCodes error -match glob -result {expected CORNER=MODEL_RECORD,STARTLONG_TABLE*}

test regulation-garbled {a damaged core current fails} -body {
    set windows [file join $::scratch startlong_table_garbled]
    set fh [open $windows w]
    puts $fh "# time_us ppm amplitude_mv pc_v icore_ua\n  2.5 - 0.0 1.2 228.6\n  7.5 12.00 0.1 0.3 41.0uA"
    close $fh
    plot::regulation [file join $::scratch regulation.png] 40 \
        [list tt=[file join $::cases plot_record.csv],$windows]
} -returnCodes error -match glob -result {*not a number: 41.0uA}

test settle-no-rdy {a model run whose log has no RDY time fails} -body {
    set dir [file join $::scratch model_run]
    file mkdir $dir
    file copy -force [file join $::cases plot_record.csv] [file join $dir model_record.txt]
    set fh [open [file join $dir command.log] w]
    puts $fh "startup_us = 4.0\nfinal_frequency_hz = 24000000.0"
    close $fh
    plot::settle [file join $::scratch settle.png] 10 [list tt=$dir]
} -returnCodes error -match glob -result {*expected one line 'rdy_us = ...'}

test settling-pair {a settling argument without its settle table fails} -body {
    plot::settling [file join $::scratch settling.png] 10 [list tt=[file join $::scratch model_run]]
} -returnCodes error -match glob -result {expected CORNER=MODEL_RUN,SETTLE_TABLE*}

test main-garbled {the frequency plot of a damaged table fails} -body {
    plot::main [list frequency [file join $::scratch garbled.png] \
                    tt=[file join $cases plot_garbled.csv]]
} -returnCodes error -match glob -result {*not a number*}

test main-pairs {a table without its corner fails} -body {
    plot::main [list rn [file join $::scratch rn.png] [file join $cases plot_record.csv]]
} -returnCodes error -match glob -result {expected CORNER=FILE*}

file delete -force $scratch
cleanupTests
