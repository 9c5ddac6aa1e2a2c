# ds_dither_array: 7 units (D0 one, D1 two, D2 four) in a 3 x 3 grid inside a ring of dummy units
# Run from the project root by make; writes build/layout/ds_dither_array.gds. Lengths are in um.

set gds build/layout/ds_dither_array.gds

# Unit pitch, and the control channel at the right of every column
set pitch_x 23.0
set pitch_y 8.6
set channel_x 18.0
set track_x0 18.4
set track_pitch 0.6
set stub_y 1.55
set vbpc_y 1.0
set vbp_y 4.975
set sumn_x 6.285
set sump_x 8.715
set sum_y 3.145

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Via stack from metal lo to metal hi, pads w x h
proc stack {x y lo hi {w 0.3} {h 0.5}} {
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
load ds_dither_scratch
set devices {
    src  sg13_lv_pmos {w 2 l 16 topc 0 botc 1}
    cas  sg13_lv_pmos {w 2 l 4 topc 0 botc 1}
    sw   sg13_lv_pmos {w 2 l 0.25 topc 0 botc 1}
    invp sg13_lv_pmos {w 0.5 l 0.13 topc 0 botc 1}
    invn sg13_lv_nmos {w 0.3 l 0.13 topc 1 botc 0}
}
foreach {name device parameters} $devices {
    set before [cellname list allcells]
    magic::gencell sg13g2::$device $name {*}$parameters nf 1 m 1 viasrc 0 viadrn 0 viagate 0
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { cellname rename $cell ds_dither_$name }
    }
}

# Devices, wells, taps and rails shared by the unit and the dummy
proc base {} {
    global pitch_x vbpc_y vbp_y
    place ds_dither_src 9.0 6.1
    place ds_dither_cas 3.0 3.05
    place ds_dither_sw 6.6 3.05
    place ds_dither_sw 8.4 3.05
    place ds_dither_invp 10.6 2.2
    place ds_dither_invn 10.6 1.0
    rect nwell 0 1.6 $pitch_x 8.25

    rect psd 0.3 0.05 [expr {$pitch_x - 0.3}] 0.35
    rect metal1 0 0 $pitch_x 0.4
    rect psc 0.4 0.12 [expr {$pitch_x - 0.4}] 0.28
    rect nsd 0.3 7.6 [expr {$pitch_x - 0.3}] 7.9
    rect metal1 0 7.5 $pitch_x 8.0
    rect nsc 0.4 7.67 [expr {$pitch_x - 0.4}] 7.83

    rect metal2 0 [expr {$vbpc_y - 0.15}] $pitch_x [expr {$vbpc_y + 0.15}]
    rect metal2 0 [expr {$vbp_y - 0.15}] $pitch_x [expr {$vbp_y + 0.15}]
}

# Unit: M1 source, M2 cascode, M4 (gate T) into SUMN, M3 (gate TB) into SUMP, M5/M6 inverter
load ds_dither_unit
base

# source to cascode, around the gate contact of M1
rect metal1 0.2 6.0 0.94 6.3
rect metal1 0.2 2.95 0.45 6.3
rect metal1 0.2 2.95 0.94 3.25

# cascode to the steering pair, over the top
rect metal1 5.06 4.0 5.32 4.5
rect metal1 6.785 4.0 7.045 4.5
rect metal1 7.955 4.0 8.215 4.5
rect metal1 5.06 4.3 8.215 4.5

# VDD to M1 and M5, down the right side
rect metal1 17.06 7.0 17.32 7.6
rect metal1 17.55 2.2 17.8 7.6
rect metal1 10.725 2.2 17.8 2.4

# VSS to M6
rect metal1 10.725 0.2 10.985 0.985

# inverter: T joins the gates, TB the drains and the gate of M3
rect metal1 10.47 1.195 10.73 1.905
rect metal1 9.7 0.825 10.475 0.985
rect metal1 9.7 0.825 9.9 2.475
rect metal1 9.7 2.115 10.475 2.475
rect metal1 8.27 1.845 9.9 2.005

# bias gates
rect metal1 2.85 0.85 3.15 2.005
rect via1 2.9 0.9 3.1 1.1
rect metal1 8.85 4.825 9.15 5.125
rect via1 8.9 4.875 9.1 5.075

# T stub on metal2 to the channel edge
rect metal1 6.45 1.4 6.75 2.005
rect metal2 6.45 1.4 $channel_x 1.7
rect via1 6.5 1.45 6.7 1.65
rect via1 10.5 1.45 10.7 1.65

# drains up to the column lines
stack $sumn_x $sum_y 1 2
stack $sump_x $sum_y 1 2

# Dummy: the same devices, every PMOS terminal on VDD and every NMOS terminal on VSS
load ds_dither_dummy
base
rect metal1 0.6 1.6 17.8 7.6
rect metal1 10.0 0 11.2 1.35

# Placement in the inner 3 x 3 grid: D0 in the centre, D1 beside it, D2 at the corners, so every
# group is centred. The two places left above and below the centre hold dummies.
set places {0 1 1  1 0 1  2 2 1  3 0 0  4 2 0  5 0 2  6 2 2}
foreach {u c r} $places {
    set column($u) $c
    set row($u) $r
    set unit_at($c,$r) $u
}
set group_units {0 {0} 1 {1 2} 2 {3 4 5 6}}

# Centroid offsets in unit pitches
foreach {g units} $group_units {
    set dx 0.0
    set dy 0.0
    foreach u $units {
        set dx [expr {$dx + ($column($u) - 1.0) / [llength $units]}]
        set dy [expr {$dy + ($row($u) - 1.0) / [llength $units]}]
    }
    puts [format "centroid group D%d: dx %+.3f dy %+.3f" $g $dx $dy]
}

# Array with the dummy ring
load ds_dither_array
for {set grid_x 0} {$grid_x < 5} {incr grid_x} {
    for {set grid_y 0} {$grid_y < 5} {incr grid_y} {
        set unit [info exists unit_at([expr {$grid_x - 1}],[expr {$grid_y - 1}])]
        place [expr {$unit ? "ds_dither_unit" : "ds_dither_dummy"}] [expr {$grid_x * $pitch_x}] [expr {$grid_y * $pitch_y}]
    }
}
set width [expr {5 * $pitch_x}]
set height [expr {5 * $pitch_y}]

# Control lines: up the channel of their column, track k for row k, joined by group on metal4 below
set bar_y {0 -1.3 1 -2.5 2 -3.7}
foreach {g units} $group_units {
    set bar [dict get $bar_y $g]
    set low 1e9
    set high -1e9
    foreach u $units {
        set x0 [expr {($column($u) + 1) * $pitch_x}]
        set track [expr {$x0 + $track_x0 + $track_pitch * $row($u)}]
        set y [expr {($row($u) + 1) * $pitch_y + $stub_y}]
        rect metal2 [expr {$x0 + $channel_x}] [expr {$y - 0.15}] [expr {$track + 0.25}] [expr {$y + 0.15}]
        rect metal3 [expr {$track - 0.15}] [expr {$bar - 0.3}] [expr {$track + 0.15}] [expr {$y + 0.25}]
        stack $track $y 2 3 0.3 0.3
        stack $track $bar 3 4 0.3 0.6
        set low [expr {min($low, $track - 0.3)}]
        set high [expr {max($high, $track + 0.3)}]
    }
    pin D$g metal4 $low [expr {$bar - 0.3}] $high [expr {$bar + 0.3}]
}

# Column lines, vias at every unit, joined on metal4 at the top
set sumn_top [expr {$height + 1.0}]
set sump_top [expr {$height + 2.4}]
for {set grid_x 1} {$grid_x < 4} {incr grid_x} {
    set x0 [expr {$grid_x * $pitch_x}]
    foreach x [list [expr {$x0 + $sumn_x}] [expr {$x0 + $sump_x}]] {
        rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$sump_top + 0.6}]
    }
    for {set grid_y 1} {$grid_y < 4} {incr grid_y} {
        if {![info exists unit_at([expr {$grid_x - 1}],[expr {$grid_y - 1}])]} { continue }
        stack [expr {$x0 + $sumn_x}] [expr {$grid_y * $pitch_y + $sum_y}] 2 3
        stack [expr {$x0 + $sump_x}] [expr {$grid_y * $pitch_y + $sum_y}] 2 3
    }
    stack [expr {$x0 + $sumn_x}] [expr {$sumn_top + 0.3}] 3 4
    stack [expr {$x0 + $sump_x}] [expr {$sump_top + 0.3}] 3 4
}
pin SUMN metal4 [expr {$pitch_x + $sumn_x - 0.3}] $sumn_top [expr {3 * $pitch_x + $sumn_x + 0.3}] [expr {$sumn_top + 0.6}]
pin SUMP metal4 [expr {$pitch_x + $sump_x - 0.3}] $sump_top [expr {3 * $pitch_x + $sump_x + 0.3}] [expr {$sump_top + 0.6}]

# Supplies on the left edge, bias on the right, one via stack for every row
for {set grid_y 0} {$grid_y < 5} {incr grid_y} {
    set y0 [expr {$grid_y * $pitch_y}]
    rect metal1 -1.6 $y0 0 [expr {$y0 + 0.4}]
    stack -1.25 [expr {$y0 + 0.2}] 1 3
    rect metal1 -3.1 [expr {$y0 + 7.5}] 0 [expr {$y0 + 8.0}]
    stack -2.75 [expr {$y0 + 7.75}] 1 3 0.3 0.5
    rect metal2 $width [expr {$y0 + $vbpc_y - 0.15}] [expr {$width + 1.6}] [expr {$y0 + $vbpc_y + 0.15}]
    stack [expr {$width + 1.25}] [expr {$y0 + $vbpc_y}] 2 3
    rect metal2 $width [expr {$y0 + $vbp_y - 0.15}] [expr {$width + 3.1}] [expr {$y0 + $vbp_y + 0.15}]
    stack [expr {$width + 2.75}] [expr {$y0 + $vbp_y}] 2 3
}
pin VSS metal3 -1.5 0 -1.0 $height
pin VDD metal3 -3.0 0 -2.5 $height
pin VBPC metal3 [expr {$width + 1.0}] 0 [expr {$width + 1.5}] $height
pin VBP metal3 [expr {$width + 2.5}] 0 [expr {$width + 3.0}] $height

select top cell
puts [format "unit %.2f x %.2f um, array %.2f x %.2f um" $pitch_x $pitch_y [lindex [box size] 0] [lindex [box size] 1]]
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
