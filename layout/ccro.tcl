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
set p_top [expr {$cell_height - 0.9}]  ;# PMOS diffusion top edge
set buffer_x [expr {5 * $cell_width + 0.8}]
set ring_right [expr {5 * $cell_width + 1.6}]
set unit_pitch_x 8.95
set unit_pitch_y 5.0
set array_x0 0.55                      ;# centre of the left dummy column
set sheet_top -8.45                    ;# the bottom plates' m3 is the last bus shield
set array_y0 [expr {$sheet_top - 3.0}]  ;# centre of the top dummy row
set strap_x {8.0 46.8}                 ;# vssa straps from the array to the ring
set spine_x {1.5 50.0}                 ;# vdda spines for the phase shields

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
proc mos {name kind x y} {
    global size
    lassign $size($name) w l fingers
    set finger_w [expr {double($w) / $fingers}]
    set half [expr {($fingers * $l + ($fingers + 1) * 0.29) / 2}]
    if {$kind eq "n"} {
        box values [um [expr {$x - $half}]] [um [expr {$y - 0.13}]] [um [expr {$x - $half}]] [um [expr {$y - 0.13}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $finger_w l $l nf $fingers \
            guard 0 topc 1 botc 0 viagate 0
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

# inverter column: input line on the left, output line on the right; returns {input_x output_x}
proc inverter {n p x} {
    global size n_bottom p_top cell_height
    set l [lindex $size($n) 1]
    mos $n n $x $n_bottom
    mos $p p $x $p_top
    set strip_x [expr {$l / 2.0 + 0.145}]
    strip $n n [expr {$x - $strip_x}] $n_bottom 0.3
    strip $p p [expr {$x - $strip_x}] $p_top [expr {$cell_height - 0.3}]
    strip $n n [expr {$x + $strip_x}] $n_bottom [expr {$p_top - [lindex $size($p) 0] + 0.1}]
    lassign [gate_tap $n n $x $n_bottom -1] tap_x low
    lassign [gate_tap $p p $x $p_top -1] tap_x high
    rect m1 [expr {$tap_x - 0.2}] $low [expr {$tap_x + 0.2}] $high
    return [list $tap_x [expr {$x + $strip_x}]]
}

proc jog {x1 x2 y} { rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# ---------------------------------------------------------------- cell
load ccro_cell
rails 0 $cell_width

# presets, drains on x to the right
set col 1.0
mos xpn n $col $n_bottom
mos xpp p $col $p_top
strip xpn n [expr {$col - 0.395}] $n_bottom 0.3
strip xpp p [expr {$col - 0.395}] $p_top [expr {$cell_height - 0.3}]
set x_left [expr {$col + 0.395}]
strip xpn n $x_left $n_bottom [expr {$p_top - [lindex $size(xpp) 0] + 0.1}]
set preset_n [gate_tap xpn n $col $n_bottom -1]
set preset_p [gate_tap xpp p $col $p_top -1]

# discharge switch (two fingers, drain in the middle) under the feedback device
set col 2.9
mos xdis n $col $n_bottom
mos xfb p [expr {$col + 0.395}] $p_top
foreach source {-0.79 0.79} { strip xdis n [expr {$col + $source}] $n_bottom 0.3 }
strip xfb p [expr {$col + 0.79}] $p_top [expr {$cell_height - 0.3}]
strip xdis n $col $n_bottom [expr {$p_top - [lindex $size(xfb) 0] + 0.1}]
set gate_y [expr {$n_bottom + double([lindex $size(xdis) 0]) / [lindex $size(xdis) 2] + 0.275}]
rect li [expr {$col - 0.395}] [expr {$gate_y - 0.085}] [expr {$col + 0.395}] [expr {$gate_y + 0.085}]
set prev [gate_tap xdis n [expr {$col + 0.395}] $n_bottom 1]
set feedback [gate_tap xfb p [expr {$col + 0.395}] $p_top 1]

# threshold inverter and taper
lassign [inverter xtn xtp 4.75] x_right y_out
lassign [inverter xan xap 6.15] y_in a_out
lassign [inverter xbn xbp 7.55] a_in b_out
lassign [inverter xcn xcp 8.95] b_in phi_out

# x, y, a and b
set x_y 4.08
jog [expr {$x_left - 0.115}] [expr {$x_right + 0.2}] $x_y
jog [expr {$y_out - 0.115}] [expr {$y_in + 0.2}] 3.0
jog [expr {$a_out - 0.115}] [expr {$a_in + 0.2}] 3.0
jog [expr {$b_out - 0.115}] [expr {$b_in + 0.2}] 3.0
lassign $feedback feedback_x feedback_y
stack $feedback_x $feedback_y 1 2
stack [expr {$b_out + 0.085}] $feedback_y 1 2
rect m2 $feedback_x [expr {$feedback_y - 0.2}] [expr {$b_out + 0.085}] [expr {$feedback_y + 0.2}]

# pins, reached from above in m3 (x in m4)
set x_pin 2.15
stack $x_pin $x_y 1 4
stack {*}$prev 1 3
stack {*}$preset_n 1 3
stack {*}$preset_p 1 3
set phi_y 3.6
stack [expr {$phi_out + 0.085}] $phi_y 1 3

pin vdda m1 0.2 [expr {$cell_height - 0.24}]
pin vssa m1 0.2 0.24
pin x m1 $x_pin $x_y
pin prev m1 {*}$prev
pin preset_n m1 {*}$preset_n
pin preset_p m1 {*}$preset_p
pin y m1 [expr {($y_out + $y_in) / 2}] 3.0
pin a m1 [expr {($a_out + $a_in) / 2}] 3.0
pin b m1 [expr {($b_out + $b_in) / 2}] 3.0
pin phi m1 $phi_out $phi_y

# ---------------------------------------------------------------- top
load ccro

# ring and enable buffer
for {set k 0} {$k < 5} {incr k} {
    box values 0 0 0 0
    getcell ccro_cell child 0 0 parent [um [expr {$k * $cell_width}]] 0
    identify x$k
}
rails [expr {5 * $cell_width}] $ring_right
lassign [inverter xenn xenp $buffer_x] en_x en_b_x
set en_b_x [expr {$en_b_x + 0.085}]
set en_y [expr {$p_top - [lindex $size(xenp) 0] - 0.39}]
stack $en_x $en_y 1 3
stack $en_b_x 2.2 1 3

# phase tracks above the ring, each between two vdda shields. A phase net has two drops to its
# track, so a track lower down is lengthened by twice its distance below the top one, half at
# each end, and all five nets have the same length.
proc cell_x {k offset} { global cell_width; return [expr {$k * $cell_width + $offset}] }
set track_y(en) 8.0
for {set k 0} {$k < 5} {incr k} { set track_y(phi$k) [expr {9.1 + $k}] }
set top_track $track_y(phi4)
set prev_x [lindex $prev 0]
set prev_y [lindex $prev 1]
set phi_x [expr {$phi_out + 0.085}]
set track_left [cell_x 0 [expr {$prev_x - 0.2}]]
set track_right [cell_x 4 [expr {$phi_x + 0.2}]]
for {set k 0} {$k < 5} {incr k} {
    set next [expr {($k + 1) % 5}]
    set y $track_y(phi$k)
    set extra [expr {$top_track - $y}]
    rect m2 [expr {$track_left - $extra}] [expr {$y - 0.15}] [expr {$track_right + $extra}] [expr {$y + 0.15}]
    foreach {x y_from} [list [cell_x $k $phi_x] $phi_y [cell_x $next $prev_x] $prev_y] {
        rect m3 [expr {$x - 0.2}] $y_from [expr {$x + 0.2}] $y
        stack $x $y 2 3
    }
    pin phi$k m2 [cell_x 0 [expr {$prev_x + 1}]] $y 1
}
set shield_left [expr {$track_left - ($top_track - $track_y(phi0)) - 0.3}]
set shield_right [expr {$track_right + ($top_track - $track_y(phi0)) + 0.3}]
for {set k 0} {$k <= 5} {incr k} {
    set y [expr {$track_y(phi0) - 0.5 + $k}]
    rect m2 $shield_left [expr {$y - 0.1}] $shield_right [expr {$y + 0.1}]
    foreach x $spine_x { stack $x $y 1 2 }
}
foreach x $spine_x { rect m1 [expr {$x - 0.2}] [expr {$cell_height - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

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
rect m2 [cell_x 1 [expr {$preset_x - 0.2}]] [expr {$en_b_y - 0.2}] [expr {$en_b_x + 0.2}] [expr {$en_b_y + 0.2}]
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
rect m3 [expr {$en_b_x - 0.2}] $en_b_y [expr {$en_b_x + 0.2}] 2.2
stack $en_b_x $en_b_y 2 3

pin vdda m1 0.2 [expr {$cell_height - 0.24}] 1
pin vssa m1 0.2 0.24 1

# ---------------------------------------------------------------- C_L array
# 3 x 5 units in a ring of dummies; each cell has one unit per row and its columns sum to 6,
# so its centroid is the array centre. Rows are listed top first, cells 0..4 as A..E.
set placement {ABCDE DEABC CEBDA}
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        set u [expr {$array_x0 + $column * $unit_pitch_x}]
        set v [expr {$array_y0 - $row * $unit_pitch_y}]
        box values [um [expr {$u - 2.83}]] [um [expr {$v - 2.1}]] [um [expr {$u - 2.83}]] [um [expr {$v - 2.1}]]
        set active [expr {$row >= 1 && $row <= 3 && $column >= 1 && $column <= 5}]
        if {$active} {
            set cell [string first [string index [lindex $placement [expr {$row - 1}]] [expr {$column - 1}]] ABCDE]
            set name xc_${cell}_$row
        } else {
            set name xdummy_${row}_$column
        }
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $mim_side l $mim_side
        if {$active} {
            set unit_cell($row,$column) $cell
        } else {
            # dummy: top plate to its own bottom-plate contact
            rect m4 [expr {$u + 0.9}] [expr {$v - 0.2}] [expr {$u + 2.4}] [expr {$v + 0.2}]
        }
    }
}
set array_left [expr {$array_x0 - 2.83}]
set array_right [expr {$array_x0 + 6 * $unit_pitch_x + 2.83}]
rect m3 $array_left [expr {$array_y0 - 4 * $unit_pitch_y - 2.1}] $array_right $sheet_top

# x buses between the array and the ring, one level per cell (0 is the top one), each between
# two vssa shields (the last is the array's bottom plate). A lower bus has longer drops and a
# shorter trunk, so it is lengthened by the difference and all five nets have the same length.
# The levels and the array's offset keep every trunk clear of the drops and shields.
set bus_level {0 4 2 3 1}
set bus_left [expr {min([cell_x 0 $x_pin], $array_x0 + $unit_pitch_x - 5.635) - 0.2}]
set bus_right [expr {[cell_x 4 $x_pin] + 0.2}]
for {set k 0} {$k < 5} {incr k} {
    set level [lindex $bus_level $k]
    set bus_y($k) [expr {-2.25 - 1.4 * $level}]
    set extra [expr {2.8 * $level}]
    rect m3 $bus_left [expr {$bus_y($k) - 0.2}] [expr {$bus_right + $extra}] [expr {$bus_y($k) + 0.2}]
    set x [cell_x $k $x_pin]
    rect m4 [expr {$x - 0.2}] $bus_y($k) [expr {$x + 0.2}] $x_y
    stack $x $bus_y($k) 3 4
    pin x$k m3 3.0 $bus_y($k) 1
}
for {set level 0} {$level < 5} {incr level} {
    set y [expr {-1.55 - 1.4 * $level}]
    rect m3 [expr {$bus_left - 0.3}] [expr {$y - 0.15}] [expr {$bus_right + 2.8 * 4 + 0.3}] [expr {$y + 0.15}]
    foreach x $strap_x { stack $x $y 3 4 }
}

# unit top plates: a stub left into the column gap, then up to the bus. Rows 1, 2 and 3 take
# the gap tracks nearest to farthest, so a stub never crosses a wire from a higher row. The
# tracks carry different cells' x, so vssa shields run between them, from just above the
# stub that crosses their place to the lower of the two buses.
for {set column 1} {$column <= 5} {incr column} {
    set u [expr {$array_x0 + $column * $unit_pitch_x}]
    for {set row 1} {$row <= 3} {incr row} {
        set k $unit_cell($row,$column)
        set v [expr {$array_y0 - $row * $unit_pitch_y}]
        set x [expr {$u - 3.035 - 1.3 * ($row - 1)}]
        rect m4 [expr {$x - 0.2}] [expr {$v - 0.2}] [expr {$u - 2.3}] [expr {$v + 0.2}]
        rect m4 [expr {$x - 0.2}] [expr {$v - 0.2}] [expr {$x + 0.2}] $bus_y($k)
        stack $x $bus_y($k) 3 4
        if {$row > 1} {
            set x [expr {$x + 0.65}]
            set bottom [expr {$v + 0.5}]
            set top [expr {min($bus_y($k), $bus_y($unit_cell([expr {$row - 1}],$column)))}]
            rect m4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
            stack [expr {$x + 0.05}] [expr {$bottom + 0.2}] 3 4
        }
    }
}

# bottom plates and dummies to vssa at both ends of the array
foreach x $strap_x {
    set y [expr {$sheet_top - 0.4}]
    stack $x $y 3 4
    rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 0.24
    stack $x 0.24 1 4
}

# ---------------------------------------------------------------- output
select top cell
file mkdir build/layout
gds write build/layout/ccro.gds
quit -noprompt
