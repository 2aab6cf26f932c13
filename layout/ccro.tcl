# ccro layout: five ccro_cell instances, the enable buffer and the common-centroid C_L array
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccro.tcl

# device sizes (w l fingers), as in spice/ccro.spice
array set size {
    xdis {4 0.5 2}    xfb {1 0.5 1}
    xpn  {0.42 0.5 1} xpp {0.42 0.5 1}
    xtn  {0.6 0.15 1} xtp {0.6 0.15 1}
    xan  {0.42 0.15 1} xap {1 0.15 1}
    xbn  {0.6 0.15 1} xbp {0.84 0.15 1}
    xcn  {1 0.15 1}   xcp {2 0.15 1}
    xenn {0.42 0.15 1} xenp {0.84 0.15 1}
}
set mim_side 3.8

# floorplan (um)
set cell_width 9.8
set cell_height 7.2
set n_bottom 0.9                       ;# NMOS diffusion bottom edge
set band_bottom 2.9                    ;# inverter NMOS diffusion top edge
set band_top 4.3                       ;# inverter PMOS diffusion bottom edge
set buffer_x [expr {5 * $cell_width + 1.4}]
set ring_right [expr {5 * $cell_width + 2.2}]
set unit_pitch_x $cell_width           ;# each cell's riser comes straight down a column gap
set unit_pitch_y 4.7
set array_x0 [expr {2.15 + 4.6 - $cell_width}]  ;# cell 0's riser 4.6 left of column 1
set array_top -1.65
set track_space 1.2                    ;# x bus to shield
set track_pitch [expr {0.6 + 2 * $track_space}]
set bus_gap [expr {5 * 0.3 + 4 * 0.3 + 10 * $track_space}]  ;# between rows 2 and 3
set strap_x {8.0 46.8}                 ;# vssa straps from the array to the ring
set phase_y 8.4                        ;# lowest phase track

drc off
snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y {port 0}} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$port} { port make }
}

# pads and cuts from metal $low up to metal $high
proc stack {x y low high} {
    set cut {0 0 via1 via2 via3}
    set half {0 0 0.13 0.14 0.16}
    for {set level $low} {$level <= $high} {incr level} {
        square m$level $x $y [expr {$level > $low && $level < $high ? 0.25 : 0.2}]
        if {$level > $low} { square [lindex $cut $level] $x $y [lindex $half $level] }
    }
}

# kit device; x is the gate centre, y the diffusion bottom (nfet) or top (pfet)
proc mos {name kind x y {contact 1}} {
    global size
    lassign $size($name) w l fingers
    set finger_w [expr {double($w) / $fingers}]
    set half [expr {($fingers * $l + ($fingers + 1) * 0.29) / 2}]
    if {$kind eq "n"} {
        box values [um [expr {$x - $half}]] [um [expr {$y - 0.13}]] [um [expr {$x - $half}]] [um [expr {$y - 0.13}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_w l $l nf $fingers \
            guard 0 topc $contact botc 0 viagate 0
    } else {
        box values [um [expr {$x - $half - 0.18}]] [um [expr {$y - $finger_w - 0.5}]] \
            [um [expr {$x - $half - 0.18}]] [um [expr {$y - $finger_w - 0.5}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $finger_w l $l nf $fingers \
            guard 0 topc 0 botc 1 viagate 0
    }
}

# gate contact carried in li to an m1 pad beside it; returns the pad centre
proc gate_tap {name kind x y side} {
    global size
    lassign $size($name) w l fingers
    set finger_w [expr {double($w) / $fingers}]
    set tap_x [expr {$x + $side * ($l / 2.0 + 0.2)}]
    if {$kind eq "n"} {
        set gate_y [expr {$y + $finger_w + 0.275}]
        set tap_y [expr {$gate_y + 0.07}]
        rect li [expr {min($x, $tap_x) - 0.085}] [expr {$gate_y - 0.085}] \
            [expr {max($x, $tap_x) + 0.085}] [expr {$tap_y + 0.085}]
    } else {
        set gate_y [expr {$y - $finger_w - 0.32}]
        set tap_y [expr {$gate_y - 0.07}]
        rect li [expr {min($x, $tap_x) - 0.085}] [expr {$tap_y - 0.085}] \
            [expr {max($x, $tap_x) + 0.085}] [expr {$gate_y + 0.085}]
    }
    square mcon $tap_x $tap_y 0.085
    square m1 $tap_x $tap_y 0.2
    return [list $tap_x $tap_y]
}

# source or drain strip of a device, carried in m1 from the diffusion to y_to
proc strip {name kind x y y_to} {
    global size
    lassign $size($name) w l fingers
    set finger_w [expr {double($w) / $fingers}]
    set edge [expr {$kind eq "n" ? $y + $finger_w : $y - $finger_w}]
    if {$y_to < $y} { set edge $y }
    rect m1 [expr {$x - 0.115}] [expr {min($edge, $y_to)}] [expr {$x + 0.115}] [expr {max($edge, $y_to)}]
}

proc rails {x1 x2} {
    global cell_height
    set top $cell_height
    rect m1 $x1 0 $x2 0.48
    rect psd [expr {$x1 + 0.2}] 0.05 [expr {$x2 - 0.2}] 0.43
    rect li [expr {$x1 + 0.25}] 0.07 [expr {$x2 - 0.25}] 0.41
    rect psc [expr {$x1 + 0.35}] 0.155 [expr {$x2 - 0.35}] 0.325
    rect mcon [expr {$x1 + 0.35}] 0.155 [expr {$x2 - 0.35}] 0.325
    rect nwell $x1 3.7 $x2 [expr {$top + 0.2}]
    rect m1 $x1 [expr {$top - 0.48}] $x2 $top
    rect nsd [expr {$x1 + 0.2}] [expr {$top - 0.43}] [expr {$x2 - 0.2}] [expr {$top - 0.05}]
    rect li [expr {$x1 + 0.25}] [expr {$top - 0.41}] [expr {$x2 - 0.25}] [expr {$top - 0.07}]
    rect nsc [expr {$x1 + 0.35}] [expr {$top - 0.325}] [expr {$x2 - 0.35}] [expr {$top - 0.155}]
    rect mcon [expr {$x1 + 0.35}] [expr {$top - 0.325}] [expr {$x2 - 0.35}] [expr {$top - 0.155}]
}

# inverter column with both devices close to the well edge, so that the output and the
# input stay short. The NMOS gate runs on in poly to the PMOS gate contact, which saves a
# second contact and tap. Returns {input_x input_y output_x}.
proc inverter {n p x} {
    global size band_bottom band_top cell_height
    set l [lindex $size($n) 1]
    set n_y [expr {$band_bottom - [lindex $size($n) 0]}]
    set p_y [expr {$band_top + [lindex $size($p) 0]}]
    mos $n n $x $n_y 0
    mos $p p $x $p_y
    rect poly [expr {$x - $l / 2}] $band_bottom [expr {$x + $l / 2}] [expr {$band_top - 0.32}]
    set strip_x [expr {$l / 2.0 + 0.145}]
    strip $n n [expr {$x - $strip_x}] $n_y 0.3
    strip $p p [expr {$x - $strip_x}] $p_y [expr {$cell_height - 0.3}]
    strip $n n [expr {$x + $strip_x}] $n_y [expr {$band_top + 0.1}]
    return [list {*}[gate_tap $p p $x $p_y -1] [expr {$x + $strip_x}]]
}

proc jog {x1 x2 y} { rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# ---------------------------------------------------------------- cell
load ccro_cell
rails 0 $cell_width

# presets, drains on x to the right; the PMOS sits on the well edge like the taper
set col 1.0
set preset_y [expr {$band_top + [lindex $size(xpp) 0]}]
mos xpn n $col $n_bottom
mos xpp p $col $preset_y
strip xpn n [expr {$col - 0.395}] $n_bottom 0.3
strip xpp p [expr {$col - 0.395}] $preset_y [expr {$cell_height - 0.3}]
set x_left [expr {$col + 0.395}]
strip xpn n $x_left $n_bottom [expr {$band_top + 0.1}]
set preset_n [gate_tap xpn n $col $n_bottom -1]
set preset_p [gate_tap xpp p $col $preset_y -1]

# discharge switch (two fingers, drain in the middle)
set col 2.9
set x_y 3.9
mos xdis n $col $n_bottom
foreach source {-0.79 0.79} { strip xdis n [expr {$col + $source}] $n_bottom 0.3 }
strip xdis n $col $n_bottom [expr {$x_y + 0.15}]
set gate_y [expr {$n_bottom + double([lindex $size(xdis) 0]) / [lindex $size(xdis) 2] + 0.275}]
rect li [expr {$col - 0.395}] [expr {$gate_y - 0.085}] [expr {$col + 0.395}] [expr {$gate_y + 0.085}]
set prev [gate_tap xdis n [expr {$col + 0.395}] $n_bottom 1]

# threshold inverter and taper, with the feedback device between the last two stages
lassign [inverter xtn xtp 4.6] x_right link_y y_out
lassign [inverter xan xap 5.7] y_in link_y a_out
lassign [inverter xbn xbp 6.8] a_in link_y b_out
lassign [inverter xcn xcp 9.2] b_in link_y phi_out
set col 8.0
set fb_y [expr {$band_top + [lindex $size(xfb) 0]}]
mos xfb p $col $fb_y
strip xfb p [expr {$col + 0.395}] $fb_y [expr {$cell_height - 0.3}]
gate_tap xfb p $col $fb_y -1

# x, y, a and b. The feedback drain goes back to the threshold inverter's input in m2, above
# the taper outputs.
set return_y 5.6
jog [expr {$x_left - 0.115}] [expr {$x_right + 0.2}] $x_y
jog [expr {$y_out - 0.115}] [expr {$y_in + 0.2}] $link_y
jog [expr {$a_out - 0.115}] [expr {$a_in + 0.2}] $link_y
jog [expr {$b_out - 0.115}] [expr {$b_in + 0.2}] $link_y
set fb_drain [expr {$col - 0.395}]
strip xfb p $fb_drain $fb_y $return_y
stack $fb_drain $return_y 1 2
stack $x_right $x_y 1 2
rect m2 [expr {$x_right - 0.15}] $x_y [expr {$x_right + 0.15}] [expr {$return_y + 0.15}]
rect m2 [expr {$x_right - 0.15}] [expr {$return_y - 0.15}] $fb_drain [expr {$return_y + 0.15}]

# pins, reached from above in m3 (x in m4)
set x_pin 2.15
stack $x_pin $x_y 1 4
stack {*}$prev 1 3
stack {*}$preset_n 1 3
stack {*}$preset_p 1 3
set phi_y $link_y
stack [expr {$phi_out + 0.085}] $phi_y 1 3

pin vdda m1 0.2 [expr {$cell_height - 0.24}]
pin vssa m1 0.2 0.24
pin x m1 $x_pin $x_y
pin prev m1 {*}$prev
pin preset_n m1 {*}$preset_n
pin preset_p m1 {*}$preset_p
pin y m1 [expr {($y_out + $y_in) / 2}] $link_y
pin a m1 [expr {($a_out + $a_in) / 2}] $link_y
pin b m1 [expr {($b_out + $b_in) / 2}] $link_y
pin phi m1 $phi_out $phi_y

# ---------------------------------------------------------------- top
load ccro

# ring and enable buffer. The ring is folded: x0 x4 x1 x3 x2 from the left, so that no
# phase net spans more than three cells.
set slot {0 2 4 3 1}
proc cell_x {k offset} { global cell_width slot; return [expr {[lindex $slot $k] * $cell_width + $offset}] }
for {set k 0} {$k < 5} {incr k} {
    box values 0 0 0 0
    getcell ccro_cell child 0 0 parent [um [cell_x $k 0]] 0
    identify x$k
}
rails [expr {5 * $cell_width}] $ring_right
lassign [inverter xenn xenp $buffer_x] en_x en_y en_b_x
set en_b_x [expr {$en_b_x + 0.085}]
stack $en_x $en_y 1 3
stack $en_b_x 2.6 1 3

# phase tracks above the ring, spaced rather than shielded. Each net has two m3 drops, and a
# shorter net gets its track higher up until all five have the same length. phi3 spans the
# most and takes the lowest track. phi0 and phi1 then share a line in m4, as do phi4 and phi2
# just below them in m2.
set track_y(en) 7.8
set prev_x [lindex $prev 0]
set prev_y [lindex $prev 1]
set phi_x [expr {$phi_out + 0.085}]
proc phase_span {k} {
    global phi_x prev_x
    return [list [cell_x $k $phi_x] [cell_x [expr {($k + 1) % 5}] $prev_x]]
}
proc span_length {k} { return [expr {abs([lindex [phase_span $k] 1] - [lindex [phase_span $k] 0])}] }
foreach {k layer} {0 m4 1 m4 2 m2 3 m4 4 m2} {
    set y [expr {$phase_y + ([span_length 3] - [span_length $k]) / 2}]
    lassign [phase_span $k] from to
    set low [string index $layer 1]
    rect $layer [expr {min($from, $to) - 0.2}] [expr {$y - 0.15}] [expr {max($from, $to) + 0.2}] [expr {$y + 0.15}]
    foreach {x y_from} [list $from $phi_y $to $prev_y] {
        rect m3 [expr {$x - 0.2}] $y_from [expr {$x + 0.2}] $y
        stack $x $y [expr {min($low, 3)}] [expr {max($low, 3)}]
    }
    pin phi$k $layer [expr {($from + $to) / 2}] $y 1
}

# en above the ring, to the PMOS presets of cells 0 and 2
set y $track_y(en)
rect m2 [cell_x 0 [expr {[lindex $preset_p 0] - 0.2}]] [expr {$y - 0.2}] [expr {$en_x + 0.2}] [expr {$y + 0.2}]
lassign $preset_p preset_x preset_y
foreach {k tie} {0 en 1 vdda 2 en 3 vdda 4 vdda} {
    set x [cell_x $k $preset_x]
    if {$tie eq "en"} {
        rect m3 [expr {$x - 0.2}] $preset_y [expr {$x + 0.2}] $y
        stack $x $y 2 3
    } else {
        rect m3 [expr {$x - 0.2}] $preset_y [expr {$x + 0.2}] [expr {$cell_height - 0.24}]
        stack $x [expr {$cell_height - 0.24}] 1 3
    }
}
rect m3 [expr {$en_x - 0.2}] $en_y [expr {$en_x + 0.2}] $y
stack $en_x $y 2 3
pin en m2 [cell_x 0 [expr {$preset_x + 1}]] $y 1

# en_b below the ring, to the NMOS presets of cells 1, 3 and 4
set en_b_y -0.8
lassign $preset_n preset_x preset_y
rect m2 [cell_x 4 [expr {$preset_x - 0.2}]] [expr {$en_b_y - 0.2}] [expr {$en_b_x + 0.2}] [expr {$en_b_y + 0.2}]
foreach {k tie} {0 vssa 1 en_b 2 vssa 3 en_b 4 en_b} {
    set x [cell_x $k $preset_x]
    if {$tie eq "en_b"} {
        rect m3 [expr {$x - 0.2}] $en_b_y [expr {$x + 0.2}] $preset_y
        stack $x $en_b_y 2 3
    } else {
        rect m3 [expr {$x - 0.2}] 0.24 [expr {$x + 0.2}] $preset_y
        stack $x 0.24 1 3
    }
}
rect m3 [expr {$en_b_x - 0.2}] $en_b_y [expr {$en_b_x + 0.2}] 2.6
stack $en_b_x $en_b_y 2 3

pin vdda m1 0.2 [expr {$cell_height - 0.24}] 1
pin vssa m1 0.2 0.24 1

# ---------------------------------------------------------------- C_L array
# 3 x 5 units in a ring of dummies; each cell has one unit per row and its columns sum to 6,
# so its centroid is the array centre. Rows are listed top first, cells 0..4 as A..E.
# Row 1 puts every cell's unit right under the cell.
set placement {AEBDC DCAEB BCEDA}

# The x buses run in a wide gap between rows 2 and 3. Every cell has one unit in each row,
# so the wider gap shifts all five loads alike.
proc unit_x {column} {
    global array_x0 unit_pitch_x
    return [expr {$array_x0 + $column * $unit_pitch_x}]
}
proc unit_y {row} {
    global array_top unit_pitch_y bus_gap
    set y [expr {$array_top - 2.1 - $row * $unit_pitch_y}]
    if {$row >= 3} { set y [expr {$y - $bus_gap + $unit_pitch_y - 4.2}] }
    return $y
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set u [unit_x $column]
        set v [unit_y $row]
        box values [um [expr {$u - 2.83}]] [um [expr {$v - 2.1}]] [um [expr {$u - 2.83}]] [um [expr {$v - 2.1}]]
        set active [expr {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 5}]
        if {$active} {
            set cell [string first [string index [lindex $placement [expr {$row - 1}]] [expr {$column - 1}]] ABCDE]
            set name xc_${cell}_$row
            set unit_column($cell,$row) $column
        } else {
            set name xdummy_${row}_$column
        }
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_side l $mim_side ccov 10
        if {!$active} {
            # dummy: top plate to its own bottom-plate contact
            rect m4 [expr {$u - 0.73}] [expr {$v - 0.2}] [expr {$u + 2.4}] [expr {$v + 0.2}]
        }
    }
}

# bottom plates: columns joined in m3 above and below the bus gap, the outer columns across
# it, and strips along the top and bottom edges. No m3 under the risers in the column gaps.
set array_left [expr {[unit_x 0] - 2.83}]
set array_right [expr {[unit_x 6] + 2.83}]
set gap_top [expr {[unit_y 2] - 2.1}]
set gap_bottom [expr {[unit_y 3] + 2.1}]
set array_bottom [expr {[unit_y 4] - 2.1}]
for {set column 0} {$column < 7} {incr column} {
    set u [unit_x $column]
    if {$column == 0 || $column == 6} {
        rect m3 [expr {$u - 2.83}] $array_bottom [expr {$u + 2.83}] $array_top
    } else {
        rect m3 [expr {$u - 2.83}] $gap_top [expr {$u + 2.83}] $array_top
        rect m3 [expr {$u - 2.83}] $array_bottom [expr {$u + 2.83}] $gap_bottom
    }
}
rect m3 $array_left [expr {$array_top - 0.3}] $array_right [expr {$array_top + 0.3}]
rect m3 $array_left $array_bottom $array_right [expr {$array_bottom + 0.3}]
foreach x $strap_x {
    stack $x [expr {$array_top + 0.15}] 3 4
    rect m4 [expr {$x - 0.2}] [expr {$array_top + 0.15}] [expr {$x + 0.2}] 0.24
    stack $x 0.24 1 4
}

# vssa shields between the bus tracks, joined to the outer columns
set inner_left [expr {$array_left + 5.66}]
set inner_right [expr {$array_right - 5.66}]
proc track_y {level} {
    global gap_top track_space track_pitch
    return [expr {$gap_top - $track_space - 0.15 - $level * $track_pitch}]
}
for {set level 0} {$level < 4} {incr level} {
    set y [expr {[track_y $level] - $track_pitch / 2}]
    rect m3 $inner_left [expr {$y - 0.15}] $inner_right [expr {$y + 0.15}]
}

# x routes. The riser comes down the gap left of the cell's row-1 unit and takes that unit by
# a stub. The row-3 unit's trunk leaves its top-plate strip straight up to the bus; the row-2
# one jogs right first, so that two cells' trunks in one column never share a line. With this
# track order (0 is the top one) such a pair runs side by side for one track pitch at most.
# Deeper tracks have longer risers and the spans differ, so each bus is lengthened until all
# five nets have the same length.
set bus_level {1 2 4 3 0}
set top_plate -0.73                    ;# centre of the top-plate strip (ccov 10)
set shifted 1.6
proc x_route {k} {
    global unit_column x_pin x_y top_plate shifted bus_level
    set y [track_y [lindex $bus_level $k]]
    set riser [cell_x $k $x_pin]
    set stub [expr {[unit_x $unit_column($k,1)] + $top_plate}]
    set down [expr {[unit_x $unit_column($k,2)] + $shifted}]
    set up [expr {[unit_x $unit_column($k,3)] + $top_plate}]
    set left [expr {min($riser, $down, $up)}]
    set right [expr {max($riser, $down, $up)}]
    set length [expr {$x_y - $y + $stub - $riser + [unit_y 2] - 1.45 - $y + $y - [unit_y 3] - 1.5 \
        + $shifted - $top_plate + $right - $left}]
    return [list $y $riser $stub $down $up $left $right $length]
}
set longest 0
for {set k 0} {$k < 5} {incr k} { set longest [expr {max($longest, [lindex [x_route $k] end])}] }
for {set k 0} {$k < 5} {incr k} {
    lassign [x_route $k] y riser stub down up left right length
    set right [expr {$right + $longest - $length}]
    set limit [expr {$inner_right - $track_space - 0.2}]
    if {$right > $limit} {
        set left [expr {$left - ($right - $limit)}]
        set right $limit
    }
    rect m3 [expr {$left - 0.2}] [expr {$y - 0.15}] [expr {$right + 0.2}] [expr {$y + 0.15}]
    pin x$k m3 [expr {$left + 0.3}] $y 1

    set v [unit_y 1]
    rect m4 [expr {$riser - 0.15}] $y [expr {$riser + 0.15}] $x_y
    rect m4 [expr {$riser - 0.15}] [expr {$v - 0.15}] [expr {$stub + 0.15}] [expr {$v + 0.15}]
    stack $riser $y 3 4
    set v [unit_y 2]
    rect m4 [expr {$down - $shifted + $top_plate - 0.15}] [expr {$v - 1.6}] [expr {$down + 0.15}] [expr {$v - 1.3}]
    rect m4 [expr {$down - 0.15}] $y [expr {$down + 0.15}] [expr {$v - 1.3}]
    stack $down $y 3 4
    rect m4 [expr {$up - 0.15}] [expr {[unit_y 3] + 1.5}] [expr {$up + 0.15}] $y
    stack $up $y 3 4
}

# ---------------------------------------------------------------- output
select top cell
file mkdir build/layout
gds write build/layout/ccro.gds
quit -noprompt
