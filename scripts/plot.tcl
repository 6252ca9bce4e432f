# ---------------------------------------------------------------------------
# plot.tcl  --  datasheet line plots as SVG and PNG
# ---------------------------------------------------------------------------

namespace eval plot {
    variable width   640
    variable height  400
    variable left    72.5
    variable right   490.5
    variable top     36.5
    variable bottom  344.5
    variable font    "DejaVu Sans"
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910 #555555}
}

# ---- tables ---------------------------------------------------------------

# A table with a header line of column names, comma or space separated, and
# '#' comments. Returns a dict of column name to values; anything else fails.
# A table whose header is a comment takes its column names from columns. The
# columns named in missing may hold "-" where a figure was not measured.
proc plot::read_table {path {columns {}} {missing {}}} {
    if {![file readable $path]} { error "no table $path" }
    set fh [open $path r]
    set names $columns
    set rows {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {[^\s,]+} $line]
        if {$names eq ""} {
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            close $fh
            error "$path: expected [llength $names] columns: $line"
        }
        foreach value $fields name $names {
            if {$value eq "-" && $name in $missing} continue
            if {![string is double -strict $value]} {
                close $fh
                error "$path: not a number: $value"
            }
        }
        lappend rows $fields
    }
    close $fh
    if {[llength $rows] < 2} { error "$path: fewer than two rows" }

    set table [dict create]
    foreach name $names {
        if {[string is double -strict $name]} { error "$path: no header line" }
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names value $row { dict lappend table $name $value }
    }
    return $table
}

proc plot::column {table name} {
    if {![dict exists $table $name]} { error "no column $name" }
    return [dict get $table $name]
}

# the pairs of xs and ys whose y was measured, as {xs ys}
proc plot::present {xs ys} {
    set outx {}
    set outy {}
    foreach x $xs y $ys {
        if {$y eq "-"} continue
        lappend outx $x
        lappend outy $y
    }
    return [list $outx $outy]
}

# Per-cycle high and low of a wrdata file of pairs {t v t v ...}, read line
# by line because a start-up run holds some 10^5 rows. Column col is the one
# enveloped; the last value of column other in each cycle is kept with it.
# Returns rows {t high low other}.
proc plot::envelope {path period col other} {
    if {![file readable $path]} { error "no waveform $path" }
    set fh [open $path r]
    set rows {}
    set cycle -1
    while {[gets $fh line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] <= max($col, $other)} {
            close $fh
            error "$path: too few columns: $line"
        }
        set t [lindex $line 0]
        set v [lindex $line $col]
        set w [lindex $line $other]
        if {![string is double -strict $t] || ![string is double -strict $v]
            || ![string is double -strict $w]} {
            close $fh
            error "$path: not a number: $line"
        }
        set index [expr {int(floor($t / $period))}]
        if {$index != $cycle} {
            if {$cycle >= 0} { lappend rows [list [expr {$cycle * $period}] $high $low $last] }
            set cycle $index
            set high $v
            set low $v
        }
        if {$v > $high} { set high $v }
        if {$v < $low} { set low $v }
        set last $w
    }
    close $fh
    if {$cycle >= 0} { lappend rows [list [expr {$cycle * $period}] $high $low $last] }
    if {[llength $rows] < 2} { error "$path: fewer than two cycles" }
    return $rows
}

# At most 2 n points of a series, the lowest and the highest of each of n
# bins in x, in order, so that steps and spikes survive.
proc plot::thin {xs ys n} {
    if {[llength $xs] <= 2 * $n} { return [list $xs $ys] }
    set x0 [lindex $xs 0]
    set span [expr {[lindex $xs end] - $x0}]
    set outx {}
    set outy {}
    set bin -1
    foreach x $xs y $ys {
        set k [expr {$span > 0 ? min($n - 1, int(($x - $x0) / $span * $n)) : 0}]
        if {$k != $bin} {
            if {$bin >= 0} {
                foreach point [lsort -real -index 0 [list $low $high]] {
                    lappend outx [lindex $point 0]
                    lappend outy [lindex $point 1]
                }
            }
            set bin $k
            set low [list $x $y]
            set high [list $x $y]
        }
        if {$y < [lindex $low 1]} { set low [list $x $y] }
        if {$y > [lindex $high 1]} { set high [list $x $y] }
    }
    foreach point [lsort -real -index 0 [list $low $high]] {
        lappend outx [lindex $point 0]
        lappend outy [lindex $point 1]
    }
    return [list $outx $outy]
}

# ---- axes -----------------------------------------------------------------

# Axis from lo to hi in steps of 1, 2 or 5 times a power of ten, some five
# to ten ticks. Returns {min max step}.
proc plot::ticks {lo hi} {
    if {$lo > $hi} { error "axis from $lo down to $hi" }
    if {$lo == $hi} {
        set pad [expr {$lo == 0 ? 1.0 : abs($lo) * 0.1}]
        set lo [expr {$lo - $pad}]
        set hi [expr {$hi + $pad}]
    }
    set raw [expr {($hi - $lo) / 6.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    set mantissa [expr {$raw / $power}]
    if {$mantissa < 1.5} {
        set step $power
    } elseif {$mantissa < 3.0} {
        set step [expr {2.0 * $power}]
    } elseif {$mantissa < 7.0} {
        set step [expr {5.0 * $power}]
    } else {
        set step [expr {10.0 * $power}]
    }
    set min [expr {floor($lo / $step + 1e-9) * $step}]
    set max [expr {ceil($hi / $step - 1e-9) * $step}]
    return [list $min $max $step]
}

# value on the axis lo..hi to a pixel between from and to
proc plot::map {value lo hi from to} {
    expr {$from + ($value - $lo) / double($hi - $lo) * ($to - $from)}
}

# centre of the pixel, so that a 1-pixel line stays one pixel wide
proc plot::crisp {position} {
    format %.1f [expr {floor($position) + 0.5}]
}

proc plot::label {value step} {
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set text [format %.*f $digits $value]
    if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
    return $text
}

# ---- chart ----------------------------------------------------------------

proc plot::option {options name default} {
    if {[dict exists $options $name]} { return [dict get $options $name] }
    return $default
}

# The y axis of a panel as {min max step log}. A log axis (option ylog) runs
# over whole decades and its min and max are exponents.
proc plot::yaxis {ys options} {
    set range [plot::option $options yrange \
                   [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]]
    if {![plot::option $options ylog 0]} { return [list {*}[plot::ticks {*}$range] 0] }
    lassign $range lo hi
    if {$lo <= 0} { error "$lo on a log axis" }
    set low [expr {floor(log10($lo) + 1e-9)}]
    set high [expr {ceil(log10($hi) - 1e-9)}]
    if {$high <= $low} { set high [expr {$low + 1.0}] }
    return [list $low $high 1.0 1]
}

proc plot::ypixel {value axis top bottom} {
    lassign $axis y0 y1 ystep log
    if {$log} { set value [expr {log10($value)}] }
    plot::map $value $y0 $y1 $bottom $top
}

# One chart area from top to bottom: grid, frame, y label, limit lines,
# series and legend. xaxis is {min max step}, and points beyond it are left
# out. Panel options are ylabel, yrange, ylog, xticks 0 to leave out the x
# tick labels, legend 0 to leave out the legend and clip 1 to draw points
# beyond a linear y axis on its edge.
proc plot::panel {series limits options xaxis top bottom} {
    variable left
    variable right
    variable colours

    set ys {}
    foreach item $series { lappend ys {*}[dict get $item y] }
    foreach limit $limits { lappend ys [lindex $limit 0] }
    set yaxis [plot::yaxis $ys $options]
    lassign $xaxis x0 x1 xstep
    lassign $yaxis y0 y1 ystep log
    set out {}

    # grid and tick labels
    for {set value $x0} {$value <= $x1 + $xstep / 2} {set value [expr {$value + $xstep}]} {
        set px [plot::crisp [plot::map $value $x0 $x1 $left $right]]
        lappend out "<line x1=\"$px\" y1=\"$top\" x2=\"$px\" y2=\"$bottom\" stroke=\"#dddddd\" stroke-width=\"1\" stroke-opacity=\"1\"/>"
        if {[plot::option $options xticks 1]} {
            lappend out "<text x=\"$px\" y=\"[expr {$bottom + 16}]\" text-anchor=\"middle\">[plot::label $value $xstep]</text>"
        }
    }
    for {set value $y0} {$value <= $y1 + $ystep / 2} {set value [expr {$value + $ystep}]} {
        set py [plot::crisp [plot::map $value $y0 $y1 $bottom $top]]
        if {$log} {
            set decade [expr {10.0 ** round($value)}]
            set text [plot::label $decade $decade]
        } else {
            set text [plot::label $value $ystep]
        }
        lappend out "<line x1=\"$left\" y1=\"$py\" x2=\"$right\" y2=\"$py\" stroke=\"#dddddd\" stroke-width=\"1\" stroke-opacity=\"1\"/>"
        lappend out "<text x=\"[expr {$left - 6}]\" y=\"[format %.1f [expr {$py + 4}]]\" text-anchor=\"end\">$text</text>"
    }
    lappend out "<rect x=\"$left\" y=\"$top\" width=\"[expr {$right - $left}]\" height=\"[expr {$bottom - $top}]\"\
        fill=\"none\" stroke=\"black\" stroke-width=\"1\" stroke-opacity=\"1\"/>"

    # ImageMagick's renderer drops a rotation about a point and turns the
    # other way from the SVG standard, so +90 reads upwards in the PNG.
    set ymiddle [expr {($top + $bottom) / 2}]
    lappend out "<text transform=\"translate(18,$ymiddle) rotate(90)\"\
        text-anchor=\"middle\">[plot::escape [plot::option $options ylabel {}]]</text>"

    # limit lines
    foreach limit $limits {
        lassign $limit value text
        set py [plot::crisp [plot::ypixel $value $yaxis $top $bottom]]
        lappend out "<line x1=\"$left\" y1=\"$py\" x2=\"$right\" y2=\"$py\" stroke=\"#b03a2e\"\
            stroke-width=\"1.2\" stroke-opacity=\"1\" stroke-dasharray=\"6,4\"/>"
        lappend out "<text x=\"[expr {$right - 4}]\" y=\"[format %.1f [expr {$py - 4}]]\" text-anchor=\"end\"\
            fill=\"#b03a2e\" font-size=\"11\">[plot::escape $text]</text>"
    }

    # series and legend
    set clip [expr {[plot::option $options clip 0] && !$log}]
    set index 0
    foreach item $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set points {}
        foreach x [dict get $item x] y [dict get $item y] {
            if {$x < $x0 || $x > $x1} continue
            if {$clip} { set y [expr {min(max($y, $y0), $y1)}] }
            lappend points [format %.1f,%.1f [plot::map $x $x0 $x1 $left $right] \
                                [plot::ypixel $y $yaxis $top $bottom]]
        }
        lappend out "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"1.6\" stroke-opacity=\"1\"\
            points=\"[join $points { }]\"/>"
        if {[plot::option $options legend 1]} {
            set ly [expr {$top + 12 + 20 * $index}]
            lappend out "<line x1=\"[expr {$right + 12}]\" y1=\"$ly\" x2=\"[expr {$right + 36}]\" y2=\"$ly\"\
                stroke=\"$colour\" stroke-width=\"2\" stroke-opacity=\"1\"/>"
            lappend out "<text x=\"[expr {$right + 42}]\" y=\"[expr {$ly + 4}]\">[plot::escape [dict get $item label]]</text>"
        }
        incr index
    }
    return $out
}

# Writes an SVG of panels stacked over one x axis. Each panel is a list
# {series limits options}; series is a list of dicts with label, x and y,
# limits a list of {value label} drawn as dashed horizontal lines. Figure
# options are title, xlabel, xrange {lo hi} and height in pixels.
# ImageMagick's own SVG renderer starts with a stroke opacity of 0, so every
# stroked element sets stroke-opacity or it is not drawn.
proc plot::stacked {path panels options} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font

    if {[llength $panels] == 0} { error "nothing to plot in $path" }
    set xs {}
    foreach panel $panels {
        lassign $panel series
        if {[llength $series] == 0} { error "nothing to plot in $path" }
        foreach item $series {
            set x [dict get $item x]
            set y [dict get $item y]
            if {[llength $x] != [llength $y] || [llength $x] < 2} {
                error "series [dict get $item label]: x and y do not pair up"
            }
            lappend xs {*}$x
        }
    }
    set xaxis [plot::ticks {*}[plot::option $options xrange \
                                   [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]]

    # a taller figure moves the bottom of the plot area down with it
    set figure_height [plot::option $options height $height]
    set area_bottom [expr {$bottom + $figure_height - $height}]

    set out {}
    lappend out "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$figure_height\"\
        font-family=\"$font\" font-size=\"12\">"
    lappend out "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$figure_height\" fill=\"white\"/>"

    # panels share the plot height, 12 pixels apart
    set count [llength $panels]
    set gap 12.0
    set share [expr {($area_bottom - $top - $gap * ($count - 1)) / $count}]
    set index 0
    foreach panel $panels {
        lassign $panel series limits panel_options
        set panel_top [expr {$top + $index * ($share + $gap)}]
        set panel_bottom [expr {$panel_top + $share}]
        if {$index < $count - 1} { dict set panel_options xticks 0 }
        lappend out {*}[plot::panel $series $limits $panel_options $xaxis \
                            [plot::crisp $panel_top] [plot::crisp $panel_bottom]]
        incr index
    }

    # titles
    set middle [expr {($left + $right) / 2}]
    lappend out "<text x=\"$middle\" y=\"22\" text-anchor=\"middle\" font-size=\"14\">[plot::escape [plot::option $options title {}]]</text>"
    lappend out "<text x=\"$middle\" y=\"[expr {$area_bottom + 40}]\" text-anchor=\"middle\">[plot::escape [plot::option $options xlabel {}]]</text>"
    lappend out "</svg>"

    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
    return $path
}

# A single panel. Options: title, xlabel, ylabel, xrange {lo hi},
# yrange {lo hi}, ylog.
proc plot::svg {path series limits options} {
    if {[llength $series] == 0} { error "nothing to plot in $path" }
    plot::stacked $path [list [list $series $limits $options]] $options
}

proc plot::escape {text} {
    string map {& &amp; < &lt; > &gt; \" &quot;} $text
}

# SVG to a 64-colour PNG, tagged with its generator
proc plot::png {svg png} {
    file mkdir [file dirname $png]
    exec magick $svg -colors 64 -set comment "Generated by scripts/plot.tcl" PNG8:$png
    if {![file exists $png] || [file size $png] == 0} { error "magick wrote no $png" }
    return $png
}

proc plot::chart {png series limits options} {
    set svg [file rootname $png].svg
    plot::svg $svg $series $limits $options
    plot::png $svg $png
    file delete $svg
    return $png
}

proc plot::chart_stacked {png panels options} {
    set svg [file rootname $png].svg
    plot::stacked $svg $panels $options
    plot::png $svg $png
    file delete $svg
    return $png
}

# ---- datasheet curves -----------------------------------------------------

# corner=path arguments to a list of {corner path}
proc plot::pairs {arguments} {
    set pairs {}
    foreach argument $arguments {
        if {![regexp {^([^=]+)=(.+)$} $argument -> corner path]} {
            error "expected CORNER=FILE: $argument"
        }
        lappend pairs [list $corner $path]
    }
    if {[llength $pairs] == 0} { error "no CORNER=FILE given" }
    return $pairs
}

# frequency against code from the trim bench's trim_table.csv, ppm from 24.000 MHz
proc plot::frequency {png arguments} {
    set series {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner path
        set table [plot::read_table $path]
        set ppm [lmap f [plot::column $table f_hz] {expr {($f / 24.0e6 - 1.0) * 1e6}}]
        lappend series [dict create label $corner x [plot::column $table code] y $ppm]
    }
    plot::chart $png $series {{50 "+50 ppm"} {-50 "-50 ppm"}} \
        {title "Frequency against bank code" xlabel "bank code"
         ylabel "frequency error from 24.000 MHz (ppm)"}
}

# negative resistance against code from the same tables
proc plot::rn {png arguments} {
    set series {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner path
        set table [plot::read_table $path]
        lappend series [dict create label $corner x [plot::column $table code] \
                            y [plot::column $table rn_ohm]]
    }
    plot::chart $png $series {{400 "400 ohm, code 0"} {60 "60 ohm, nominal code"}} \
        {title "Negative resistance against bank code" xlabel "bank code"
         ylabel "negative resistance (ohm)"}
}

# CLK's per-cycle high and low and RDY from the start bench's start_wave
proc plot::clock {png wave vdd} {
    set rows [plot::envelope $wave [expr {1.0 / 24e6}] 1 3]
    set t [lmap row $rows {expr {1e6 * [lindex $row 0]}}]
    set series {}
    foreach label {"CLK high" "CLK low" "RDY"} index {1 2 3} {
        lassign [plot::thin $t [lmap row $rows {lindex $row $index}] 600] x y
        lappend series [dict create label $label x $x y $y]
    }
    plot::chart $png $series [list [list [expr {0.9 * $vdd}] "90% VDD"] [list [expr {0.1 * $vdd}] "10% VDD"]] \
        {title "Start-up from EN at tt, transistors" xlabel "time (us)" ylabel "voltage (V)"}
}

# A model record per corner, columns time (s), amplitude (V), code,
# frequency (Hz) and idd (A): envelope, code, supply current and frequency
# over time.
proc plot::model {prefix arguments} {
    set pairs [plot::pairs $arguments]
    set curves {
        amplitude "XI amplitude (mV)"  1e3 "Start-up envelope, model"
        code      "bank code"          1   "Bank code during start-up, model"
        idd       "supply current (uA)" 1e6 "Supply current during start-up, model"
    }
    set written {}
    foreach {name ylabel scale title} $curves {
        set series {}
        foreach pair $pairs {
            lassign $pair corner path
            set table [plot::read_table $path]
            set t [lmap value [plot::column $table time] {expr {1e6 * $value}}]
            set y [lmap value [plot::column $table $name] {expr {$scale * $value}}]
            lassign [plot::thin $t $y 600] x y
            lappend series [dict create label $corner x $x y $y]
        }
        lappend written [plot::chart ${prefix}_$name.png $series {} \
                             [list title $title xlabel "time (us)" ylabel $ylabel]]
    }

    # frequency against each run's own final frequency, with the 20 ppm band
    set series {}
    foreach pair $pairs {
        lassign $pair corner path
        set table [plot::read_table $path]
        set t [lmap value [plot::column $table time] {expr {1e6 * $value}}]
        set f [plot::column $table frequency]
        set final [lindex $f end]
        if {$final <= 0} { error "$path: final frequency $final" }
        set y [lmap value $f {expr {($value / $final - 1.0) * 1e6}}]
        lassign [plot::thin $t $y 600] x y
        lappend series [dict create label $corner x $x y $y]
    }
    lappend written [plot::chart ${prefix}_frequency.png $series {{20 "+20 ppm"} {-20 "-20 ppm"}} \
                         {title "Frequency during start-up, model" xlabel "time (us)"
                          ylabel "error from the final frequency (ppm)"}]
    return $written
}

# One "name = number" line of a bench log; none or several fail
proc plot::log_figure {path name} {
    if {![file readable $path]} { error "no log $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set matches [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text]
    if {[llength $matches] != 2} { error "$path: expected one line '$name = ...'" }
    set value [lindex $matches 1]
    if {![string is double -strict $value]} { error "$path: $name is not a number: $value" }
    return $value
}

# time in us and one scaled column of a table, thinned
proc plot::trace {label table time column scale {shift 0.0}} {
    set t [lmap value [plot::column $table $time] {expr {1e6 * $value - $shift}}]
    set y [lmap value [plot::column $table $column] {expr {$scale * $value}}]
    lassign [plot::thin $t $y 600] x y
    dict create label $label x $x y $y
}

# span in us from a command line
proc plot::span {text} {
    if {![string is double -strict $text] || $text <= 0} { error "span $text us" }
    return $text
}

# clock error panel: ppm from the final frequency, clipped to -50..200 ppm
# because code 0 runs some 600 ppm high and would flatten the band
proc plot::error_panel {series} {
    list $series {{20 "+20 ppm"} {-20 "-20 ppm"}} \
        {ylabel "clock error (ppm)" legend 0 yrange {-50 200} clip 1}
}

# the model's clock against the last frequency of its record, in ppm
proc plot::model_error {label table} {
    set f [plot::column $table frequency]
    set final [lindex $f end]
    if {$final <= 0} { error "final frequency $final" }
    set t [lmap value [plot::column $table time] {expr {1e6 * $value}}]
    set y [lmap value $f {expr {($value / double($final) - 1.0) * 1e6}}]
    lassign [plot::thin $t $y 600] x y
    dict create label $label x $x y $y
}

# XI amplitude on a log axis, the bank code and the clock error, span_us
# from EN, from a model record per corner
proc plot::start {png span_us arguments} {
    set amplitude {}
    set code {}
    set error {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner path
        set table [plot::read_table $path]
        lappend amplitude [plot::trace $corner $table time amplitude 1e3]
        lappend code [plot::trace $corner $table time code 1]
        lappend error [plot::model_error $corner $table]
    }
    plot::chart_stacked $png [list \
        [list $amplitude {} {ylabel "XI amplitude (mV)" ylog 1}] \
        [list $code {} {ylabel "bank code" legend 0 yrange {0 63}}] \
        [plot::error_panel $error]] \
        [list title "Start-up from EN, model" xlabel "time from EN (us)" height 520 \
             xrange [list 0 [plot::span $span_us]]]
}

# A series without its points at or below zero, for a log axis. The
# startlong record rounds XI to 10 uV, so its first microseconds read zero.
proc plot::positive {item} {
    set x {}
    set y {}
    foreach px [dict get $item x] py [dict get $item y] {
        if {$py <= 0} continue
        lappend x $px
        lappend y $py
    }
    dict replace $item x $x y $y
}

# The startlong bench's record and window table of a transistor run beside
# the model record at one corner. The record's header is a comment and its
# time starts en_us before EN; the table's time is from EN and its ppm is
# against its last window, "-" where the clock does not run.
proc plot::compare {png span_us corner model record windows en_us} {
    set modelled [plot::read_table $model]
    set simulated [plot::read_table $record {time_s amplitude_v code_at_least rdy}]
    set table [plot::read_table $windows {time_us ppm amplitude_mv pc_v icore_ua} ppm]
    lassign [plot::present [plot::column $table time_us] [plot::column $table ppm]] x y
    if {[llength $x] < 2} { error "$windows: fewer than two clocked windows" }
    plot::chart_stacked $png [list \
        [list [list [plot::trace model $modelled time amplitude 1e3] \
                    [plot::positive [plot::trace transistors $simulated time_s amplitude_v 1e3 $en_us]]] \
              {} {ylabel "XI amplitude (mV)" ylog 1}] \
        [list [list [plot::trace model $modelled time code 1] \
                    [plot::trace transistors $simulated time_s code_at_least 1 $en_us]] \
              {} {ylabel "bank code" legend 0 yrange {0 63}}] \
        [plot::error_panel [list [plot::model_error model $modelled] \
                                [dict create label transistors x $x y $y]]]] \
        [list title "Start-up from 5 nA at $corner, model and transistors" \
             xlabel "time from EN (us)" height 520 xrange [list 0 [plot::span $span_us]]]
}

# XI amplitude and core current of the startlong windows at each corner,
# with the model's amplitude beside them. Each argument is
# CORNER=MODEL_RECORD,STARTLONG_TABLE.
proc plot::regulation {png span_us arguments} {
    plot::span $span_us
    set circuit {}
    set modelled {}
    set current {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner paths
        if {![regexp {^([^,]+),([^,]+)$} $paths -> model windows]} {
            error "expected CORNER=MODEL_RECORD,STARTLONG_TABLE: $corner=$paths"
        }
        set table [plot::read_table $windows {time_us ppm amplitude_mv pc_v icore_ua} ppm]
        set t [plot::column $table time_us]
        lappend circuit [dict create label "$corner, circuit" x $t y [plot::column $table amplitude_mv]]
        lappend current [dict create label "$corner, circuit" x $t y [plot::column $table icore_ua]]
        lappend modelled [plot::trace "$corner, model" [plot::read_table $model] time amplitude 1e3]
    }
    plot::chart_stacked $png [list \
        [list [concat $circuit $modelled] {} {ylabel "XI amplitude (mV)"}] \
        [list $current {} {ylabel "core current (uA)" legend 0}]] \
        [list title "Regulated amplitude and core current from EN" xlabel "time from EN (us)" \
             xrange [list 0 $span_us]]
}

# supply current span_us from EN, from a model record per corner
proc plot::supply {png span_us arguments} {
    set series {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner path
        lappend series [plot::trace $corner [plot::read_table $path] time idd 1e6]
    }
    plot::chart $png $series {} \
        [list title "Supply current from EN, model" xlabel "time from EN (us)" \
             ylabel "supply current (uA)" xrange [list 0 [plot::span $span_us]]]
}

# Clock frequency after RDY against the final frequency, with the 20 ppm
# band, span_us long, from the model bench's run folder per corner
proc plot::settle {png span_us arguments} {
    plot::span $span_us
    set series {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner dir
        set log [file join $dir command.log]
        set rdy [plot::log_figure $log rdy_us]
        set final [plot::log_figure $log final_frequency_hz]
        if {$rdy < 0 || $final <= 0} { error "$log: rdy_us $rdy, final_frequency_hz $final" }
        set table [plot::read_table [file join $dir model_record.txt]]
        set x {}
        set y {}
        foreach t [plot::column $table time] f [plot::column $table frequency] {
            set after [expr {1e6 * $t - $rdy}]
            if {$after < 0 || $after > $span_us} continue
            lappend x $after
            lappend y [expr {($f / $final - 1.0) * 1e6}]
        }
        if {[llength $x] < 2} { error "$dir: the record holds no span after RDY" }
        lappend series [dict create label $corner x $x y $y]
    }
    plot::chart $png $series {{20 "+20 ppm"} {-20 "-20 ppm"}} \
        [list title "Clock frequency after RDY, model" xlabel "time from RDY (us)" \
             ylabel "error from the final frequency (ppm)" xrange [list 0 $span_us]]
}

# The settle bench's windows beside the model after RDY, each against its
# own frequency at the time of the last window, with the 20 ppm band. Each
# argument is CORNER=MODEL_RUN,SETTLE_TABLE.
proc plot::settling {png span_us arguments} {
    plot::span $span_us
    set series {}
    foreach pair [plot::pairs $arguments] {
        lassign $pair corner paths
        if {![regexp {^([^,]+),([^,]+)$} $paths -> dir path]} {
            error "expected CORNER=MODEL_RUN,SETTLE_TABLE: $corner=$paths"
        }
        set windows [plot::read_table $path {time_us frequency_hz ppm xi_mv}]
        set last [lindex [plot::column $windows time_us] end]

        # model record against its frequency the last window's time after RDY
        set rdy [plot::log_figure [file join $dir command.log] rdy_us]
        set table [plot::read_table [file join $dir model_record.txt]]
        set times [lmap t [plot::column $table time] {expr {1e6 * $t - $rdy}}]
        set reference {}
        foreach after $times f [plot::column $table frequency] {
            if {$after >= $last} { set reference $f; break }
        }
        if {$reference eq "" || $reference <= 0} { error "$dir: the record ends before $last us after RDY" }
        set x {}
        set y {}
        foreach after $times f [plot::column $table frequency] {
            if {$after < 0 || $after > $span_us} continue
            lappend x $after
            lappend y [expr {($f / $reference - 1.0) * 1e6}]
        }
        lappend series [dict create label "$corner, model" x $x y $y]

        # The first window still holds the step of the preset, so it is left out.
        set x {}
        set y {}
        foreach t [lrange [plot::column $windows time_us] 1 end] ppm [lrange [plot::column $windows ppm] 1 end] {
            if {$t > $span_us} continue
            lappend x $t
            lappend y $ppm
        }
        lappend series [dict create label "$corner, circuit" x $x y $y]
    }
    plot::chart $png $series {{20 "+20 ppm"}} \
        [list title "Clock frequency after RDY, model and transistors" \
             xlabel "time from RDY or from the preset (us)" \
             ylabel "error from the frequency at the last window (ppm)" xrange [list 0 $span_us]]
}

proc plot::main {arguments} {
    set usage "usage: plot.tcl frequency|rn PNG CORNER=TABLE ...\n\
        \       plot.tcl clock PNG WAVE VDD\n\
        \       plot.tcl model PREFIX CORNER=RECORD ...\n\
        \       plot.tcl start|supply PNG SPAN_US CORNER=RECORD ...\n\
        \       plot.tcl compare PNG SPAN_US CORNER MODEL_RECORD STARTLONG_RECORD STARTLONG_TABLE EN_US\n\
        \       plot.tcl regulation PNG SPAN_US CORNER=MODEL_RECORD,STARTLONG_TABLE ...\n\
        \       plot.tcl settle PNG SPAN_US CORNER=MODEL_RUN ...\n\
        \       plot.tcl settling PNG SPAN_US CORNER=MODEL_RUN,SETTLE_TABLE ..."
    if {[llength $arguments] < 3} { error $usage }
    set arguments [lassign $arguments kind target]
    switch -- $kind {
        frequency  { set written [plot::frequency $target $arguments] }
        rn         { set written [plot::rn $target $arguments] }
        clock      { set written [plot::clock $target {*}$arguments] }
        model      { set written [plot::model $target $arguments] }
        start      { set written [plot::start $target [lindex $arguments 0] [lrange $arguments 1 end]] }
        supply     { set written [plot::supply $target [lindex $arguments 0] [lrange $arguments 1 end]] }
        compare    { set written [plot::compare $target {*}$arguments] }
        settle     { set written [plot::settle $target [lindex $arguments 0] [lrange $arguments 1 end]] }
        regulation { set written [plot::regulation $target [lindex $arguments 0] [lrange $arguments 1 end]] }
        settling   { set written [plot::settling $target [lindex $arguments 0] [lrange $arguments 1 end]] }
        default    { error $usage }
    }
    foreach png $written { puts "plot: wrote $png ([file size $png] bytes)" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
