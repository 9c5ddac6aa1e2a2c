# ds_fine_array: 64 elements in two mirrored columns of 32 rows, the feed pair in the centre row
# Run from the project root by make; writes build/layout/ds_fine_array.gds. Lengths are in um.

set gds build/layout/ds_fine_array.gds

# Row pitch and the offset of each column from the spine
set pitch_y 3.0
set spine 1.0
set rows 35
set centre_row 17

# x of the vertical lines, from the spine outwards
set feed_x 0.81
set vbpc_x 2.15
set sump_x 44.0
set sumn_x 44.8
set vdd_x 45.45
set vss_x 49.65
set edge_x 50.5
set well_x 47.4

# y of the horizontal lines within a row, from the element's centre line
set enable_y -1.35
set inverted_y 0.395

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    paint $layer
}

# Via stack from metal lo to metal hi, pads w x h
proc stack {x y lo hi {w 0.3} {h 0.3}} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Devices from the kit's generator, renamed so that their cell names stay the same from run to run
load ds_fine_scratch
set devices {
    elem sg13_lv_pmos {w 0.5 l 40 topc 0 botc 1}
    feed sg13_lv_pmos {w 2 l 16 topc 0 botc 1}
    sw   sg13_lv_pmos {w 0.15 l 0.13 topc 0 botc 1}
    invp sg13_lv_pmos {w 0.5 l 0.13 topc 0 botc 1}
    invn sg13_lv_nmos {w 0.3 l 0.13 topc 0 botc 1}
}
foreach {name device parameters} $devices {
    set before [cellname list allcells]
    magic::gencell sg13g2::$device $name {*}$parameters nf 1 m 1 viasrc 0 viadrn 0 viagate 0
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { cellname rename $cell ds_fine_$name }
    }
}

# Placement: element 8g + c sits in column k, local row r (0 to 31 from the bottom). The even
# groups fill the lower half, and each odd group is their mirror through the centre, so every
# class (e mod 8) is point-symmetric about the feed pair.
for {set c 0} {$c < 8} {incr c} {
    for {set h 0} {$h < 4} {incr h} {
        set r [expr {4 * $h + ($c >> 1)}]
        set k [expr {($c & 1) ^ ($h & 1)}]
        set lower [expr {16 * $h + $c}]
        set upper [expr {$lower + 8}]
        set column($lower) $k
        set local($lower) $r
        set column($upper) [expr {1 - $k}]
        set local($upper) [expr {31 - $r}]
    }
}
for {set e 0} {$e < 64} {incr e} {
    set row($e) [expr {$local($e) < 16 ? $local($e) + 1 : $local($e) + 2}]
    set taken($column($e),$row($e)) $e
}
if {[array size taken] != 64} { error "placement is not one to one" }

# Centroid offsets of every class, in row pitches and columns
for {set c 0} {$c < 8} {incr c} {
    set dx 0.0
    set dy 0.0
    for {set g 0} {$g < 8} {incr g} {
        set e [expr {8 * $g + $c}]
        set dx [expr {$dx + ($column($e) - 0.5) / 8.0}]
        set dy [expr {$dy + ($row($e) - $centre_row) / 8.0}]
    }
    puts [format "centroid class %d: dx %+.3f dy %+.3f" $c $dx $dy]
}

load ds_fine_array

# Element row: s is +1 for the right column and -1 for the left, y0 the element's centre line
proc element_row {e s y0} {
    global spine feed_x vbpc_x sump_x sumn_x vdd_x vss_x edge_x enable_y inverted_y
    set x [expr {$s * $spine}]
    use_column $x $s

    place ds_fine_elem [X 21.0] $y0
    place ds_fine_sw [X 42.6] [expr {$y0 + 0.7}]
    place ds_fine_sw [X 42.6] [expr {$y0 - 1.0}]
    place ds_fine_invp [X 46.5] [expr {$y0 + 0.3}]
    place ds_fine_invn [X 48.5] [expr {$y0 + 0.3}]

    # source to the feed line
    stack [X $feed_x] [expr {$y0 + 0.095}] 1 2 0.26 0.36

    # gate strip to the VBPC line
    rect metal1 [X 2.0] [expr {$y0 - 0.8}] [X 2.3] [expr {$y0 - 0.295}]
    stack [X $vbpc_x] [expr {$y0 - 0.6}] 1 3 0.3 0.5

    # drain to both switches
    rect metal1 [X 41.06] [expr {$y0 - 0.085}] [X 41.76] [expr {$y0 + 0.275}]
    rect metal1 [X 41.5] [expr {$y0 - 0.945}] [X 41.76] [expr {$y0 + 0.915}]
    rect metal1 [X 41.5] [expr {$y0 + 0.755}] [X 42.445] [expr {$y0 + 0.915}]
    rect metal1 [X 41.5] [expr {$y0 - 0.945}] [X 42.445] [expr {$y0 - 0.785}]

    # upper switch into SUMP, lower switch into SUMN
    rect metal1 [X 42.755] [expr {$y0 + 0.755}] [X 44.15] [expr {$y0 + 0.915}]
    stack [X $sump_x] [expr {$y0 + 1.03}] 1 3 0.3 0.5
    rect metal1 [X 42.755] [expr {$y0 - 0.945}] [X 44.95] [expr {$y0 - 0.785}]
    stack [X $sumn_x] [expr {$y0 - 0.7}] 1 3 0.3 0.5

    # E to the lower switch and both inverter gates
    rect metal1 [X 42.45] [expr {$y0 - 1.55}] [X 42.75] [expr {$y0 - 1.155}]
    rect metal1 [X 46.35] [expr {$y0 - 1.55}] [X 46.65] [expr {$y0 + 0.005}]
    rect metal1 [X 48.35] [expr {$y0 - 1.55}] [X 48.65] [expr {$y0 + 0.105}]
    foreach via_x {42.6 46.5 48.5} {
        stack [X $via_x] [expr {$y0 + $enable_y}] 1 2
    }
    rect metal2 [X 42.45] [expr {$y0 + $enable_y - 0.15}] [X $edge_x] [expr {$y0 + $enable_y + 0.15}]

    # inverted E to the upper switch's gate
    rect metal1 [X 42.45] [expr {$y0 + 0.0}] [X 42.75] [expr {$y0 + 0.545}]
    rect metal1 [X 48.625] [expr {$y0 + 0.315}] [X 48.885] [expr {$y0 + 0.6}]
    foreach via_x {42.6 46.755} {
        stack [X $via_x] [expr {$y0 + $inverted_y}] 1 2 0.26 0.3
    }
    stack [X 48.79] [expr {$y0 + $inverted_y}] 1 2 0.33 0.22
    rect metal2 [X 42.45] [expr {$y0 + $inverted_y - 0.15}] [X 48.955] [expr {$y0 + $inverted_y + 0.15}]

    # inverter sources to the supply lines
    rect metal1 [X [expr {$vdd_x - 0.2}]] [expr {$y0 + 0.215}] [X 46.375] [expr {$y0 + 0.575}]
    rect metal1 [X 48.115] [expr {$y0 + 0.315}] [X 48.375] [expr {$y0 + 1.0}]
    rect metal1 [X 48.115] [expr {$y0 + 0.8}] [X [expr {$vss_x + 0.2}]] [expr {$y0 + 1.0}]

    pin E$e metal2 [X [expr {$edge_x - 0.5}]] [expr {$y0 + $enable_y - 0.15}] [X $edge_x] [expr {$y0 + $enable_y + 0.15}]
}

# The well is also tied above the elements, because the far end of a 40 um element lies more
# than 20 um from the vertical tie (LU.a). The row under the feed pair has no tie, to leave
# room for the VBP contact, and the top row's tie would leave the well.
proc well_tie {s y0} {
    use_column [expr {$s * $::spine}] $s
    rect nsd [X 1.2] [expr {$y0 + 1.2}] [X 40.8] [expr {$y0 + 1.5}]
    rect nsc [X 1.27] [expr {$y0 + 1.27}] [X 40.73] [expr {$y0 + 1.43}]
    rect metal1 [X 1.2] [expr {$y0 + 1.2}] [X 40.8] [expr {$y0 + 1.5}]
}

# Dummy row: the element alone, every terminal on VDD
proc dummy_row {s y0} {
    global spine vdd_x
    use_column [expr {$s * $spine}] $s
    place ds_fine_elem [X 21.0] $y0
    rect metal1 [X 0.68] [expr {$y0 - 0.455}] [X 0.94] [expr {$y0 + 0.275}]
    rect metal1 [X 0.68] [expr {$y0 - 0.455}] [X 1.3] [expr {$y0 - 0.295}]
    rect metal1 [X 41.06] [expr {$y0 - 0.455}] [X 41.32] [expr {$y0 + 0.275}]
    rect metal1 [X 40.7] [expr {$y0 - 0.455}] [X 41.32] [expr {$y0 - 0.295}]
    rect metal1 [X 41.06] [expr {$y0 - 0.085}] [X [expr {$vdd_x + 0.2}]] [expr {$y0 + 0.275}]
}

# Column coordinates: X maps a distance from the column's own spine edge to the array
proc use_column {x s} {
    global column_origin column_sign
    set column_origin $x
    set column_sign $s
}
proc X {u} {
    global column_origin column_sign
    expr {$column_origin + $column_sign * $u}
}

# Rows
for {set grid_y 0} {$grid_y < $rows} {incr grid_y} {
    set y0 [expr {($grid_y + 0.5) * $pitch_y}]
    foreach s {1 -1} k {1 0} {
        if {$grid_y == 0 || $grid_y == $rows - 1} {
            dummy_row $s $y0
        } elseif {$grid_y != $centre_row} {
            element_row $taken($k,$grid_y) $s $y0
        }
        if {$grid_y < $centre_row - 1 || $grid_y > $centre_row && $grid_y < $rows - 1} {
            well_tie $s $y0
        }
    }
}
set height [expr {$rows * $pitch_y}]
set half_width [expr {$spine + $edge_x}]

# Feed pair in the centre row: sources on VDD, drains on the feed line, gates joined across the spine
set y0 [expr {($centre_row + 0.5) * $pitch_y}]
foreach s {1 -1} {
    use_column [expr {$s * $spine}] $s
    place ds_fine_feed [X 9.0] $y0
    stack [X $feed_x] [expr {$y0 + 0.095}] 1 2 0.26 0.36
    rect metal1 [X 17.06] [expr {$y0 + 0.2}] [X [expr {$vdd_x + 0.2}]] [expr {$y0 + 0.6}]
}
rect metal1 [expr {-$spine - 1.02}] [expr {$y0 - 1.205}] [expr {$spine + 1.02}] [expr {$y0 - 1.045}]
rect metal1 [expr {$spine + 8.85}] [expr {$y0 - 1.6}] [expr {$spine + 9.15}] [expr {$y0 - 1.045}]
stack [expr {$spine + 9.0}] [expr {$y0 - 1.3}] 1 2
rect metal2 [expr {$spine + 8.85}] [expr {$y0 - 1.45}] $half_width [expr {$y0 - 1.15}]
pin VBP metal2 [expr {$half_width - 0.5}] [expr {$y0 - 1.45}] $half_width [expr {$y0 - 1.15}]
rect metal2 [expr {-$spine - $feed_x - 0.15}] [expr {$y0 - 0.085}] [expr {$spine + $feed_x + 0.15}] [expr {$y0 + 0.275}]
rect metal3 [expr {-$spine - $vbpc_x - 0.15}] [expr {$y0 - 0.15}] [expr {$spine + $vbpc_x + 0.15}] [expr {$y0 + 0.15}]

# Vertical lines of both columns
set first [expr {1.5 * $pitch_y}]
set last [expr {($rows - 1.5) * $pitch_y}]
set vdd_top [expr {$height + 0.3}]
set sumn_top [expr {$height + 1.2}]
set sump_top [expr {$height + 2.6}]
foreach s {1 -1} {
    use_column [expr {$s * $spine}] $s
    rect metal2 [X [expr {$feed_x - 0.15}]] [expr {$first - 0.2}] [X [expr {$feed_x + 0.15}]] [expr {$last + 0.4}]
    rect metal3 [X [expr {$vbpc_x - 0.15}]] 0 [X [expr {$vbpc_x + 0.15}]] [expr {$height + 0.5}]
    rect metal3 [X [expr {$sump_x - 0.15}]] 0 [X [expr {$sump_x + 0.15}]] [expr {$sump_top + 0.6}]
    rect metal3 [X [expr {$sumn_x - 0.15}]] 0 [X [expr {$sumn_x + 0.15}]] [expr {$sumn_top + 0.6}]
    stack [X $sump_x] [expr {$sump_top + 0.3}] 3 4
    stack [X $sumn_x] [expr {$sumn_top + 0.3}] 3 4

    # supply lines over their well and substrate taps
    rect nsd [X [expr {$vdd_x - 0.15}]] 0.3 [X [expr {$vdd_x + 0.15}]] [expr {$height - 0.3}]
    rect nsc [X [expr {$vdd_x - 0.08}]] 0.37 [X [expr {$vdd_x + 0.08}]] [expr {$height - 0.37}]
    rect metal1 [X [expr {$vdd_x - 0.2}]] 0 [X [expr {$vdd_x + 0.2}]] [expr {$vdd_top + 0.5}]
    rect psd [X [expr {$vss_x - 0.15}]] 0.3 [X [expr {$vss_x + 0.15}]] [expr {$height - 0.3}]
    rect psc [X [expr {$vss_x - 0.08}]] 0.37 [X [expr {$vss_x + 0.08}]] [expr {$height - 0.37}]
    rect metal1 [X [expr {$vss_x - 0.2}]] -0.8 [X [expr {$vss_x + 0.2}]] $height
    stack [X $vss_x] -0.55 1 2 0.4 0.4
}
rect nwell [expr {-$spine - $well_x}] 0 [expr {$spine + $well_x}] $height

# Supplies, bias and summing nodes at the edges
pin VDD metal1 [expr {-$spine - $vdd_x - 0.2}] $vdd_top [expr {$spine + $vdd_x + 0.2}] [expr {$vdd_top + 0.5}]
pin VSS metal2 [expr {-$spine - $vss_x - 0.2}] -0.75 [expr {$spine + $vss_x + 0.2}] -0.35
pin VBPC metal3 [expr {$spine + $vbpc_x - 0.15}] $height [expr {$spine + $vbpc_x + 0.15}] [expr {$height + 0.5}]
pin SUMN metal4 [expr {-$spine - $sumn_x - 0.3}] $sumn_top [expr {$spine + $sumn_x + 0.3}] [expr {$sumn_top + 0.6}]
pin SUMP metal4 [expr {-$spine - $sump_x - 0.3}] $sump_top [expr {$spine + $sump_x + 0.3}] [expr {$sump_top + 0.6}]

select top cell
puts [format "array %.2f x %.2f um" [lindex [box size] 0] [lindex [box size] 1]]
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
