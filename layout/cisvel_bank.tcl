# ---------------------------------------------------------------------------
# cisvel_bank.tcl  --  Magic drawing of the thermometer MIM bank
# ---------------------------------------------------------------------------

# ---- floorplan (um) -------------------------------------------------------

# 14 columns by 9 rows of units inside a ring of dummies. XI units sit in the
# even active columns and XO units in the odd ones. The XO unit of each code
# sits where its XI unit lands when turned 180 degrees about the array centre,
# and every unit is drawn the same way round.
set columns  14
set rows     9
set pitch_x  18.3
set pitch_y  14.8
set plate    6.65
set track    0.5

# switch centre from the unit centre, under the lower right of the plate
set switch_dx 5.08
set switch_dy -4.38

proc um {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc place {cell x y} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $cell child 0 0
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Kit via routines take the via box and add their own metal; they read the
# box in internal units.
proc via {kind x y {half 0.105}} {
    box values [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um \
        [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
    units internal
    sg13g2::${kind}_draw
    units microns
}

# Vias up to Metal5 at one point, with pads above the minimum area. A stack
# that starts on a device's own Metal2 strip leaves that strip as it is, to
# keep its spacing to the source strips.
proc stack {x y {from 1}} {
    for {set level $from} {$level <= 4} {incr level} {
        if {$level == 1} {
            rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
        rect m[expr {$level + 1}] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        via via$level $x $y
    }
}

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row}    { return [expr {$row * $::pitch_y}] }

# ---- kit cells ------------------------------------------------------------

set unit   [magic::gencell_makecell sg13g2::cap_cmim w 12.1 l 12.1 guard 0]
set dummy  [magic::gencell_makecell sg13g2::cap_cmim w 12.1 l 12.1 guard 0 upcontact 1]
set fixed  [magic::gencell_makecell sg13g2::cap_cmim w 43.9 l 43.9 guard 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 0.13 nf 2 \
                guard 0 conn_gates 1 botc 0]

load cisvel_bank
box values 0 0 0 0

# ---- code order -----------------------------------------------------------

# XI sites by distance from the centre, so the low codes sit in the middle
set centre_c [expr {($columns - 1) / 2.0}]
set centre_r [expr {($rows - 1) / 2.0}]
set sites {}
for {set c 0} {$c < $columns} {incr c 2} {
    for {set r 0} {$r < $rows} {incr r} {
        set dx [expr {($c - $centre_c) * $pitch_x}]
        set dy [expr {($r - $centre_r) * $pitch_y}]
        lappend sites [list [expr {round(($dx * $dx + $dy * $dy) * 100)}] \
                           [expr {atan2($dy, $dx)}] $c $r]
    }
}
set sites [lsort -real -index 1 $sites]
set sites [lsort -integer -index 0 $sites]

# ---- unit array -----------------------------------------------------------

# active unit: MIM, switch, drain up to the plate, gate out to its track
proc active {c r code} {
    global switch_dx switch_dy plate track gate_track
    set x [unit_x [expr {$c + 1}]]
    set y [unit_y [expr {$r + 1}]]
    place $::unit $x $y
    set sx [expr {$x + $switch_dx}]
    set sy [expr {$y + $switch_dy}]
    place $::switch $sx $sy

    # Substrate tap under the switch, on the row's VSS rail. The generator's
    # own guard ring sits too near the gate ends (pSD.j, M1.e).
    box values [um [expr {$sx - 0.64}]]um [um [expr {$sy - 1.7}]]um \
        [um [expr {$sx + 0.64}]]um [um [expr {$sy - 1.54}]]um
    sg13g2::subconn_draw
    rect m1 [expr {$sx - 0.64}] [expr {$sy - 1.6}] [expr {$sx - 0.38}] [expr {$sy - 0.9}]
    rect m1 [expr {$sx + 0.38}] [expr {$sy - 1.6}] [expr {$sx + 0.64}] [expr {$sy - 0.9}]

    # drain to the bottom plate
    stack $sx [expr {$sy - 0.2}] 2

    # gate to a track in the column gap on the right
    set tx [expr {$x + $plate + $track + $r * $track}]
    rect m2 [expr {$sx - 0.51}] [expr {$sy + 1.025}] [expr {$tx + 0.1}] [expr {$sy + 1.225}]
    via via2 $tx [expr {$sy + 1.125}]
    set gate_track($code) [list $tx [expr {$sy + 1.225}]]

    # top plate up to the TopMetal2 column strip
    via via6 $x $y 1.0
}

for {set code 0} {$code < 63} {incr code} {
    lassign [lindex $sites $code] distance angle c r
    active $c $r $code
    set xi_track($code) $gate_track($code)
    active [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}] $code
    set xo_track($code) $gate_track($code)
}

# dummies: top plate tied to the bottom plate, bottom plate to VSS
set last_column [expr {$columns + 1}]
set last_row    [expr {$rows + 1}]
for {set j 0} {$j <= $last_column} {incr j} {
    for {set k 0} {$k <= $last_row} {incr k} {
        if {$j > 0 && $j < $last_column && $k > 0 && $k < $last_row} continue
        set x [unit_x $j]
        set y [unit_y $k]
        place $dummy [expr {$x + 1.24}] $y
        rect m6 [expr {$x + 5.2}] [expr {$y - 1.0}] [expr {$x + 7.6}] [expr {$y + 1.0}]
        set sx [expr {$x + $switch_dx}]
        stack $sx [expr {$y - 4.8}]
        rect m1 [expr {$sx - 0.3}] [expr {$y - 6.1}] [expr {$sx + 0.3}] [expr {$y - 4.5}]
    }
}

# ---- VSS ------------------------------------------------------------------

# Metal1 rail under the lower edge of every row, joined by a spine on each side
set left_spine  [expr {-$plate - 5.0}]
set right_spine [expr {[unit_x $last_column] + $plate + 5.0}]
for {set k 0} {$k <= $last_row} {incr k} {
    set y [unit_y $k]
    rect m1 $left_spine [expr {$y - 8.0}] $right_spine [expr {$y - 6.0}]
}
set spine_bottom [expr {[unit_y 0] - 8.0}]
set spine_top    [expr {[unit_y $last_row] - 6.0}]
rect m1 $left_spine $spine_bottom [expr {$left_spine + 2.0}] $spine_top
rect m1 [expr {$right_spine - 2.0}] $spine_bottom $right_spine $spine_top

# ---- node trunks ----------------------------------------------------------

# TopMetal2 strip down each active column, XI bar above the top dummies and
# XO bar below the bottom ones, at the same distance from the dummy plates
set centre_x [expr {[unit_x $last_column] / 2.0}]
set centre_y [expr {[unit_y $last_row] / 2.0}]
set xi_bar [expr {[unit_y $last_row] + $plate + 3.0}]
set xo_bar [expr {[unit_y 0] - $plate - 3.0}]
set fixed_half 22.55
set fixed_xi_x [expr {$left_spine - 2.0 - $fixed_half}]
set fixed_xo_x [expr {2 * $centre_x - $fixed_xi_x}]

for {set c 0} {$c < $columns} {incr c} {
    set x [unit_x [expr {$c + 1}]]
    if {$c % 2 == 0} {
        rect m7 [expr {$x - 1.5}] [expr {[unit_y 1] - 1.0}] [expr {$x + 1.5}] [expr {$xi_bar + 4.0}]
    } else {
        rect m7 [expr {$x - 1.5}] [expr {$xo_bar - 4.0}] [expr {$x + 1.5}] [expr {[unit_y $rows] + 1.0}]
    }
}
rect m7 [expr {$fixed_xi_x - 1.5}] $xi_bar [expr {[unit_x [expr {$columns - 1}]] + 1.5}] [expr {$xi_bar + 4.0}]
rect m7 [expr {[unit_x 2] - 1.5}] [expr {$xo_bar - 4.0}] [expr {$fixed_xo_x + 1.5}] $xo_bar

# fixed load: one MIM per node beside the array, bottom plate to the spine
foreach {x side node} [list $fixed_xi_x 1 xi $fixed_xo_x -1 xo] {
    place $fixed $x $centre_y
    if {$node eq "xi"} {
        rect m7 [expr {$x - 1.5}] [expr {$centre_y - 12.0}] [expr {$x + 1.5}] [expr {$xi_bar + 4.0}]
    } else {
        rect m7 [expr {$x - 1.5}] [expr {$xo_bar - 4.0}] [expr {$x + 1.5}] [expr {$centre_y + 12.0}]
    }
    foreach offset {-10 0 10} {
        via via6 $x [expr {$centre_y + $offset}] 1.0
    }
    set edge [expr {$x + $side * ($fixed_half - 0.5)}]
    foreach offset {-16 -8 0 8 16} {
        stack $edge [expr {$centre_y + $offset}]
    }
    set spine [expr {$side > 0 ? $left_spine : $right_spine}]
    rect m1 [expr {min($edge - $side * 0.3, $spine)}] [expr {$centre_y - 16.3}] \
            [expr {max($edge - $side * 0.3, $spine)}] [expr {$centre_y + 16.3}]
}

# ---- control lines --------------------------------------------------------

# Each code's XI track runs down to the lower edge, where T[i] is pinned; a
# Metal2 line in the channel under the XO bar joins it to the XO track.
set channel_top [expr {$xo_bar - 4.0 - 1.5}]
set bottom      [expr {$channel_top - 63 * $track - 1.0}]
for {set code 0} {$code < 63} {incr code} {
    set y [expr {$channel_top - 0.25 - $code * $track}]
    lassign $xi_track($code) xi_x xi_top
    lassign $xo_track($code) xo_x xo_top
    rect m3 [expr {$xi_x - 0.1}] $bottom [expr {$xi_x + 0.1}] $xi_top
    rect m3 [expr {$xo_x - 0.1}] [expr {$y - 0.1}] [expr {$xo_x + 0.1}] $xo_top
    rect m2 [expr {min($xi_x, $xo_x) - 0.1}] [expr {$y - 0.1}] [expr {max($xi_x, $xo_x) + 0.1}] [expr {$y + 0.1}]
    via via2 $xi_x $y
    via via2 $xo_x $y
}

# ---- pins -----------------------------------------------------------------

rect m3 [expr {$left_spine + 3.0}] $bottom [expr {$left_spine + 5.0}] [expr {$bottom + 2.0}]
label_port VDD m3 [expr {$left_spine + 3.0}] $bottom [expr {$left_spine + 5.0}] [expr {$bottom + 2.0}] 1
label_port VSS m1 $left_spine $spine_bottom [expr {$left_spine + 2.0}] [expr {$spine_bottom + 2.0}] 2
label_port XI m7 [expr {$fixed_xi_x - 1.5}] $xi_bar [expr {$fixed_xi_x + 1.5}] [expr {$xi_bar + 4.0}] 3
label_port XO m7 [expr {$fixed_xo_x - 1.5}] [expr {$xo_bar - 4.0}] [expr {$fixed_xo_x + 1.5}] $xo_bar 4
for {set code 62} {$code >= 0} {incr code -1} {
    set x [lindex $xi_track($code) 0]
    label_port T\[$code\] m3 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.5}] [expr {67 - $code}]
}

# ---- output ---------------------------------------------------------------

select top cell
puts "cisvel_bank: [box values] um"
file mkdir build/layout
gds write build/layout/cisvel_bank.gds
quit -noprompt
