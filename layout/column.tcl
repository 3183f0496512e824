# daecol column slices (16 and 64 bit cells, precharge on top, merged read-write driver below) and the replica

drc off
set width 3.97
# Each slice keeps 0.105 um outside its edge lines. Abutted edge lines would bring the VSS vias of two
# slices closer than the 0.22 um via spacing, and staggering them collides with the pull-down drains.
set margin 0.105
set pitch [expr {$width + 2 * $margin}]
set center 1.985
set cell_height 2.065
set tie_height 1.1

proc fmt {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# a box and its mirror image about the slice's centre line
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc place {cell x y {orient 0}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell $orient child 0 0
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make
}

# devices from the kit's generator, one cell each, no gate contacts and no vias
proc mos {cell type w l {extra {}}} {
    load $cell -quiet
    box values 0 0 0 0
    set plain {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0}
    set draw sg13g2::sg13_lv_${type}_draw
    $draw [dict merge [sg13g2::sg13_lv_${type}_defaults] $plain [list w $w l $l] $extra]
}

# vias are drawn 0.2 um square, which Magic fills with one 0.19 um cut
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from Metal1 up to Metal(top), with pads of 0.3 um by 0.48 um or 0.5 um by 0.3 um
proc stack {x y top {wide 0}} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$wide} {
        set dx 0.25
        set dy 0.15
    } else {
        set dx 0.15
        set dy 0.24
    }
    set layers {m1 m2 m3 m4}
    for {set level 2} {$level <= $top} {incr level} {
        rect [lindex $layers [expr {$level - 1}]] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        via via[expr {$level - 1}] $x $y
    }
}

# generator cells
mos n_pulldown nmos 0.6 0.13
mos n_access nmos 0.4 0.13
mos p_pullup pmos 0.15 0.18
mos p_precharge pmos 1.0 0.13
mos p_equalize pmos 0.5 0.13

# bit cell and replica cell: VSS and VDD row at y = 0, BL row at the top, poly gates across the cell
proc draw_bitcell {name wordline_x1 wordline_x2 {tied 0}} {
    global width margin center cell_height
    load $name -quiet
    place n_pulldown 0.57 0.255 90
    place n_pulldown 3.40 0.255 90
    place p_pullup 1.64 0.31 90
    place p_pullup 2.33 0.31 90
    place n_access 0.57 1.81 90
    place n_access 3.40 1.81 90

    # inverter gates, each with a stub to its cross-coupling contact
    pair poly 1.0 0.19 1.41 0.40
    rect poly 1.10 0.19 1.26 1.01
    poly_contact 1.18 1.01
    rect poly 2.71 0.19 2.87 1.40
    poly_contact 2.79 1.40

    # wordline: one poly line across both access gates, strapped to Metal3 in the middle
    rect poly 0.19 1.745 3.78 1.875
    poly_contact $center 1.81
    stack $center 1.81 3 1
    rect m3 $wordline_x1 1.66 $wordline_x2 1.96

    # storage nodes q (left) and qb (right)
    pair m1 0.34 0.48 1.72 0.64
    pair m1 0.44 0.48 0.70 1.685
    rect m1 0.44 1.32 2.92 1.48
    rect m1 1.05 0.93 2.41 1.09
    rect m1 2.25 0.48 2.41 1.09

    # supplies: VSS through Metal2 at the edges, VDD up to a Metal3 rail
    pair m1 -$margin -0.15 0.80 0.15
    pair via1 0.01 -0.1 0.21 0.1
    rect m1 1.56 -0.15 2.41 0.15
    stack $center 0 3 1
    rect m3 -$margin -0.15 [expr {$width + $margin}] 0.15
    via via3 $center 0

    # bitlines and the edge lines on Metal2
    pair m1 0.42 [expr {$cell_height - 0.15}] 0.72 [expr {$cell_height + 0.15}]
    pair via1 0.47 [expr {$cell_height - 0.1}] 0.67 [expr {$cell_height + 0.1}]
    pair m2 0 0 0.22 $cell_height
    pair m2 0.46 0 0.68 $cell_height
    rect m4 1.835 0 2.135 $cell_height
    rect nwell 1.18 0 2.79 $cell_height

    # the replica cell's strap from q down to the VSS row, over the pull-down's gate
    if {$tied} {
        rect m1 0.44 0.15 0.70 0.48
    }
}

draw_bitcell bitcell -$margin [expr {$width + $margin}]

# The replica cell's wordline stays inside the slice, so it never joins the neighbouring column's.
draw_bitcell replica_cell 0.3 [expr {$width - 0.3}] 1

# tie row between two pairs: ptap under each VSS edge line, ntap in the well
load tierow -quiet
pair psd 0.27 0.36 0.87 0.74
pair psc 0.34 0.43 0.80 0.67
pair m1 -$margin 0.15 0.80 0.95
pair via1 0.01 0.45 0.21 0.65
rect nsd 1.56 0.40 2.41 0.70
rect nsc 1.63 0.47 2.34 0.63
rect m1 1.56 0.15 2.41 0.95
pair m2 0 0 0.22 $tie_height
pair m2 0.46 0 0.68 $tie_height
rect m4 1.835 0 2.135 $tie_height
rect nwell 1.18 0 2.79 $tie_height

# precharge: the two bitline pull-ups share the PCH_B poly line, the equalizer sits above them
load precharge -quiet
place p_precharge 0.81 1.2 90
place p_precharge 3.16 1.2 90
rect poly 0.13 1.135 3.84 1.265
poly_contact $center 1.2
stack $center 1.2 3 1
rect m3 -$margin 1.05 [expr {$width + $margin}] 1.35
pair m1 0.38 0.795 1.24 1.095
pair via1 0.47 0.845 0.67 1.045

place p_equalize $center 2.40
rect poly 1.92 1.2 2.05 1.97
rect m1 1.60 2.22 1.86 2.58
rect m1 2.11 2.22 2.37 2.58
via via1 1.73 2.40
via via1 2.24 2.40
rect m2 0.46 2.25 1.84 2.55
rect m2 2.13 2.25 3.51 2.55

pair m1 0.38 1.325 1.24 2.0
rect m1 0.38 1.70 3.59 2.0
stack $center 1.85 3 1
via via3 $center 1.85
rect m3 -$margin 1.70 [expr {$width + $margin}] 2.0
pair m1 0.5 1.70 1.1 3.35
rect nsd 0.40 3.05 3.57 3.35
rect nsc 0.47 3.12 3.50 3.28
rect m1 0.40 3.05 3.57 3.35

set top 3.75
rect nwell -$margin 0.46 [expr {$width + $margin}] $top
pair m2 0 0 0.22 $top
pair m2 0.46 0 0.68 2.55
rect m4 1.835 0 2.135 2.1

# driver: rows of PMOS on top, NMOS below, y = 0 is the bottom bit cell's supply row
mos p_tap pmos 2.0 0.13
mos p_precharge_sa pmos 0.3 0.13 {nf 3}
mos p_latch pmos 1.0 0.13 {nf 4}
mos n_latch nmos 2.0 0.25 {nf 4}
mos n_write_tap nmos 0.5 0.13
mos n_write nmos 0.5 0.13 {nf 2}
mos n_foot nmos 1.0 0.13 {nf 3}
mos n_inverter nmos 0.15 0.13
mos p_inverter pmos 0.3 0.13

load driver -quiet

# bitline taps to Q and QB through PMOS gated by SAE
set y1 -1.77
place p_tap 0.825 $y1
place p_tap 3.145 $y1
pair via1 0.47 [expr {$y1 - 0.1}] 0.67 [expr {$y1 + 0.1}]
pair m1 0.955 [expr {$y1 - 0.15}] 1.66 [expr {$y1 + 0.15}]
pair via1 1.45 [expr {$y1 - 0.1}] 1.65 [expr {$y1 + 0.1}]

# SAE and PCH_B rails
set y_sae -3.05
set y_pch -3.75
pair poly 0.76 $y_sae 0.89 -2.77
poly_contact 1.08 $y_sae
poly_contact 2.89 $y_sae
pair poly 0.76 [expr {$y_sae - 0.15}] 0.93 [expr {$y_sae + 0.15}]
stack 1.08 $y_sae 3
stack 2.89 $y_sae 3
rect m3 -$margin [expr {$y_sae - 0.15}] [expr {$width + $margin}] [expr {$y_sae + 0.15}]
poly_contact 1.06 $y_pch
stack 1.06 $y_pch 3
rect poly 0.91 [expr {$y_pch - 0.065}] 2.56 [expr {$y_pch + 0.065}]
rect m3 -$margin [expr {$y_pch - 0.15}] [expr {$width + $margin}] [expr {$y_pch + 0.15}]

# sense amplifier precharge and equalizer
set y2 -4.17
place p_precharge_sa $center $y2
foreach x {1.475 1.985 2.495} {rect poly [expr {$x - 0.065}] $y2 [expr {$x + 0.065}] $y_pch}
pair m1 1.575 [expr {$y2 - 0.15}] 1.885 [expr {$y2 + 0.15}]
pair via1 1.63 [expr {$y2 - 0.1}] 1.83 [expr {$y2 + 0.1}]
pair m2 1.44 [expr {$y2 - 0.15}] 1.84 [expr {$y2 + 0.15}]
pair m1 1.095 -4.80 1.345 [expr {$y2 + 0.08}]

# VDD bar of the PMOS rows, up to the Metal4 line
rect m1 0.35 -4.80 3.62 -4.50
stack 1.06 -4.65 3
rect m3 -$margin -4.80 [expr {$width + $margin}] -4.50
via via3 $center -4.65
pair nsd 0.35 [expr {$y2 - 0.23}] 0.75 [expr {$y2 + 0.1}]
pair nsc 0.42 [expr {$y2 - 0.16}] 0.68 [expr {$y2 + 0.03}]
pair m1 0.35 -4.80 0.70 [expr {$y2 + 0.1}]

# latch PMOS pair, mirror halves with dummy poly outside
set y3 -5.45
place p_latch $center $y3
pair poly 0.615 [expr {$y3 - 0.5}] 0.745 [expr {$y3 + 0.5}]
pair m1 0.835 [expr {$y3 + 0.4}] 1.095 -4.80
rect m1 1.855 [expr {$y3 + 0.4}] 2.115 -4.80
pair via1 1.375 [expr {$y3 - 0.1}] 1.575 [expr {$y3 + 0.1}]
pair m2 1.365 [expr {$y3 - 0.15}] 1.66 [expr {$y3 + 0.15}]

# gates of both latch pairs, crossed over on Metal3
set y_gate -6.26
set y4 -7.57
pair poly 1.155 [expr {$y_gate - 0.065}] 1.285 [expr {$y3 - 0.5}]
pair poly 1.665 [expr {$y_gate - 0.065}] 1.795 [expr {$y3 - 0.5}]
pair poly 0.915 [expr {$y_gate - 0.065}] 1.795 [expr {$y_gate + 0.065}]
pair poly 0.915 [expr {$y4 + 1.0}] 1.165 $y_gate
pair poly 1.545 [expr {$y4 + 1.0}] 1.795 $y_gate
poly_contact 1.06 $y_gate
poly_contact 2.91 $y_gate
foreach {x dy} {1.06 0.205 2.91 -0.205} {
    rect m1 [expr {$x - 0.15}] [expr {$y_gate - 0.15}] [expr {$x + 0.15}] [expr {$y_gate + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y_gate - 0.35}] [expr {$x + 0.15}] [expr {$y_gate + 0.35}]
    via via1 $x $y_gate
    via via2 $x [expr {$y_gate + $dy}]
}
rect m3 0.91 [expr {$y_gate + 0.105}] 2.58 [expr {$y_gate + 0.305}]
via via2 2.42 [expr {$y_gate + 0.205}]
rect m3 1.39 [expr {$y_gate - 0.305}] 3.06 [expr {$y_gate - 0.105}]
via via2 1.55 [expr {$y_gate - 0.205}]

# latch NMOS pair on the shared foot, mirror halves with dummy poly outside
place n_latch $center $y4
pair poly 0.255 [expr {$y4 - 1.18}] 0.505 [expr {$y4 + 1.18}]
pair via1 1.255 [expr {$y4 - 0.1}] 1.455 [expr {$y4 + 0.1}]
pair m2 1.245 [expr {$y4 - 0.15}] 1.66 [expr {$y4 + 0.15}]
set y_foot -8.86
pair m1 0.595 [expr {$y_foot - 0.15}] 0.855 [expr {$y4 - 0.9}]
rect m1 1.855 [expr {$y_foot - 0.15}] 2.115 [expr {$y4 - 0.9}]
rect m1 0.595 [expr {$y_foot - 0.15}] 3.375 [expr {$y_foot + 0.15}]
via via1 $center $y_foot

# write taps from the bitlines, gated by WR
set y5 -9.40
set y_wr -9.92
place n_write_tap 0.825 $y5
place n_write_tap 3.145 $y5
pair via1 0.47 [expr {$y5 - 0.1}] 0.67 [expr {$y5 + 0.1}]
pair m1 0.955 [expr {$y5 - 0.15}] 1.66 [expr {$y5 + 0.15}]
pair via1 1.45 [expr {$y5 - 0.1}] 1.65 [expr {$y5 + 0.1}]
pair poly 0.76 $y_wr 0.89 [expr {$y5 - 0.25}]
pair poly 0.76 [expr {$y_wr - 0.15}] 1.36 [expr {$y_wr + 0.15}]
poly_contact 1.06 $y_wr
poly_contact 2.91 $y_wr
stack 1.06 $y_wr 3
stack 2.91 $y_wr 3
rect m3 -$margin [expr {$y_wr - 0.15}] [expr {$width + $margin}] [expr {$y_wr + 0.15}]

# write stacks of VSS, data gate, WR gate and Q, mirrored with DIN on the QB side
set y6 -10.70
place n_write 1.04 $y6
place n_write 2.93 $y6
pair poly 1.23 $y_wr 1.36 [expr {$y6 + 0.25}]
pair via1 1.45 [expr {$y6 - 0.1}] 1.65 [expr {$y6 + 0.1}]
pair m1 0.33 [expr {$y6 - 0.15}] 0.70 [expr {$y6 + 0.15}]
foreach x {0.58 3.39} {
    rect m2 [expr {$x - 0.15}] [expr {$y6 - 0.24}] [expr {$x + 0.15}] [expr {$y6 + 0.24}]
    via via1 $x $y6
    via via2 $x $y6
}
# the stacks' sources on a VSS rail across the slice, down to the edge lines; they stay off the latch's foot
rect m3 -$margin [expr {$y6 - 0.15}] [expr {$width + $margin}] [expr {$y6 + 0.15}]
via via2 0.11 $y6
via via2 [expr {$width - 0.11}] $y6

# foot track on Metal2 down the centre

# data gates: din_b on the Q side, DIN on the QB side, each to its own Metal4 line
set y_data -11.45
pair poly 0.72 $y_data 0.85 [expr {$y6 - 0.25}]
poly_contact 0.58 $y_data
poly_contact 3.39 $y_data
stack 0.58 $y_data 4
stack 3.39 $y_data 4

# foot devices: SAE on two fingers, WR on the third
set y_enable -11.85
set y7 -12.62
place n_foot $center $y7
rect poly 1.41 $y_enable 1.54 [expr {$y7 + 0.5}]
rect poly 1.92 $y_enable 2.05 [expr {$y7 + 0.5}]
rect poly 0.94 [expr {$y_enable - 0.15}] 1.54 [expr {$y_enable + 0.15}]
rect poly 1.41 [expr {$y_enable - 0.065}] 2.05 [expr {$y_enable + 0.065}]
rect poly 2.43 $y_enable 2.56 [expr {$y7 + 0.5}]
rect poly 2.43 [expr {$y_enable - 0.15}] 2.9 [expr {$y_enable + 0.15}]
poly_contact 1.09 $y_enable
poly_contact 2.87 $y_enable
stack 1.09 $y_enable 4
stack 2.87 $y_enable 4
foreach x {1.22 2.24} {via via1 $x $y7}
rect m2 1.115 [expr {$y7 - 0.15}] 2.345 [expr {$y7 + 0.15}]

# SAE and WR down to the foot devices on Metal4
via via3 1.09 $y_sae
rect m4 0.94 [expr {$y_enable - 0.24}] 1.24 [expr {$y_sae + 0.24}]
via via3 2.87 $y_wr
rect m4 2.72 [expr {$y_enable - 0.24}] 3.02 [expr {$y_wr + 0.24}]

# VSS bar over the substrate ties
rect psd 0.30 -13.91 3.67 -13.61
rect psc 0.37 -13.84 3.60 -13.68
rect m1 -$margin -13.95 [expr {$width + $margin}] -13.57
rect m1 1.60 -13.95 1.86 [expr {$y7 - 0.4}]
rect m1 2.62 -13.95 2.88 [expr {$y7 - 0.4}]
pair via1 0.01 -13.86 0.21 -13.66

# din_b inverter: NMOS over PMOS on one gate
set y8n -14.35
set y8p -15.27
set y_din -14.77
place n_inverter $center $y8n
place p_inverter $center $y8p
rect poly 1.92 [expr {$y8p + 0.33}] 2.05 [expr {$y8n - 0.255}]
rect poly 1.92 [expr {$y_din - 0.065}] 2.45 [expr {$y_din + 0.065}]
poly_contact 2.55 $y_din
rect m1 2.40 [expr {$y_din - 0.15}] 3.54 [expr {$y_din + 0.15}]
stack 3.39 $y_din 4
rect m1 2.14 -13.95 2.40 $y8n
rect m1 1.60 [expr {$y8p - 0.08}] 1.83 [expr {$y8n + 0.08}]
rect m1 0.43 [expr {$y8n - 0.15}] 1.83 [expr {$y8n + 0.15}]
stack 0.58 $y8n 4
stack 2.24 $y8p 4
rect nsd 1.40 -16.15 2.60 -15.85
rect nsc 1.47 -16.08 2.53 -15.92
rect m1 1.40 -16.15 2.60 -15.85
rect m1 2.11 -15.85 2.37 $y8p
rect nwell 1.16 -16.40 2.84 -14.81

# Metal4 lines: din_b, DIN, VDD
rect m4 0.43 [expr {$y8n - 0.24}] 0.73 [expr {$y_data + 0.24}]
rect m4 3.24 -16.40 3.54 [expr {$y_data + 0.24}]
rect m4 1.835 [expr {$y8p - 0.24}] 2.135 0

# tracks and wells
set bottom -16.40
pair m2 0 $bottom 0.22 0
pair m2 0.46 [expr {$y5 - 0.15}] 0.68 0
pair m2 1.44 [expr {$y6 - 0.15}] 1.66 [expr {$y1 + 0.15}]
rect m2 1.875 $y7 2.095 [expr {$y_foot + 0.15}]
rect nwell -$margin -6.26 [expr {$width + $margin}] -0.06


# trip inverter of the replica: two NMOS fingers below two PMOS fingers on shared gates, drains in the middle
mos n_trip nmos 0.3 0.13 {nf 2}
mos p_trip pmos 0.9 0.13 {nf 2}

load trip -quiet
set driver_y -0.4
set slice_bottom [expr {$bottom + $driver_y}]
set y_trip_p -1.6
set y_trip_n -3.6
set y_trip_in -2.9
set y_trip_tie -4.4
place p_trip $center $y_trip_p
place n_trip $center $y_trip_n
pair poly 1.665 $y_trip_n 1.795 $y_trip_p
rect poly 1.0 [expr {$y_trip_in - 0.065}] 2.305 [expr {$y_trip_in + 0.065}]
poly_contact 1.0 $y_trip_in

# input from the bitline on Metal2
rect m1 0.42 [expr {$y_trip_in - 0.13}] 1.13 [expr {$y_trip_in + 0.13}]
via via1 0.57 $y_trip_in
rect m2 0.46 [expr {$y_trip_in - 0.15}] 0.68 0

# output: the shared drains, down to the slice's bottom edge on Metal2
rect m1 1.885 $y_trip_n 2.085 $y_trip_p
rect m1 1.835 $y_trip_n 2.135 [expr {$y_trip_n + 0.55}]
via via1 $center [expr {$y_trip_n + 0.4}]
rect m2 1.875 $slice_bottom 2.095 [expr {$y_trip_n + 0.55}]

# sources: PMOS up to the bottom cell's VDD row, NMOS down to a VSS bar over substrate ties
rect m1 1.345 [expr {$y_trip_p + 0.75}] 2.625 [expr {$y_trip_p + 1.0}]
pair m1 1.345 [expr {$y_trip_p + 0.3}] 1.605 [expr {$y_trip_p + 1.0}]
rect m1 1.56 [expr {$y_trip_p + 1.0}] 2.41 -0.15
rect m4 1.835 -0.5 2.135 0
pair m1 1.345 [expr {$y_trip_tie + 0.19}] 1.605 $y_trip_n
rect psd 0.30 [expr {$y_trip_tie - 0.15}] 3.67 [expr {$y_trip_tie + 0.15}]
rect psc 0.37 [expr {$y_trip_tie - 0.08}] 3.60 [expr {$y_trip_tie + 0.08}]
rect m1 -$margin [expr {$y_trip_tie - 0.19}] [expr {$width + $margin}] [expr {$y_trip_tie + 0.19}]
pair via1 0.01 [expr {$y_trip_tie - 0.1}] 0.21 [expr {$y_trip_tie + 0.1}]

# The PMOS well widens below the bottom cell only, since the cell's pull-downs sit 0.31 um from the well above.
rect nwell 0.85 -2.5 3.12 -0.5
rect nwell 1.18 -0.5 2.79 0
pair m2 0 $slice_bottom 0.22 0


# slice rows: cell bases from the bottom up, a tie row after cells 3, 11, 19 and so on
proc slice_rows {rows} {
    global cell_base tie_rows precharge_y cell_height tie_height
    set cell_base {}
    set tie_rows {}
    set y 0
    for {set k 0} {$k < $rows} {incr k} {
        lappend cell_base $y
        set y [expr {$y + $cell_height}]
        if {$k % 8 == 3} {
            lappend tie_rows $k
            set y [expr {$y + $tie_height}]
        }
    }
    set precharge_y $y
}

proc wordline_y {k} {
    global cell_base cell_height
    set base [lindex $cell_base $k]
    if {$k % 2 == 0} {
        return [expr {$base + 1.81}]
    }
    return [expr {$base + $cell_height - 1.81}]
}

# bit cells mirrored in pairs, with the tie rows and their Metal3 rails
proc place_cells {cell} {
    global cell_base tie_rows cell_height tie_height width margin center
    for {set k 0} {$k < [llength $cell_base]} {incr k} {
        set base [lindex $cell_base $k]
        if {$k % 2 == 0} {
            place $cell 0 $base
        } else {
            place $cell 0 [expr {$base + $cell_height}] v
        }
    }
    foreach k $tie_rows {
        set y [expr {[lindex $cell_base $k] + $cell_height}]
        place tierow 0 $y
        rect m3 -$margin [expr {$y - 0.15}] [expr {$width + $margin}] [expr {$y + 0.15}]
        rect m3 -$margin [expr {$y + $tie_height - 0.15}] [expr {$width + $margin}] [expr {$y + $tie_height + 0.15}]
        via via3 $center $y
        via via3 $center [expr {$y + $tie_height}]
    }
}

# labels shared by the slice and the pair
proc common_ports {} {
    global width driver_y y_pch y_sae y_wr bottom cell_base
    for {set k 0} {$k < [llength $cell_base]} {incr k} {
        set wordline [wordline_y $k]
        rect m3 0 [expr {$wordline - 0.15}] 0.4 [expr {$wordline + 0.15}]
        label_port WL$k m3 0 [expr {$wordline - 0.15}] 0.4 [expr {$wordline + 0.15}]
    }
    foreach {name layer x1 y1 x2 y2} [list \
            PCH_B m3 0 [expr {$y_pch - 0.15}] 0.4 [expr {$y_pch + 0.15}] \
            SAE m3 0 [expr {$y_sae - 0.15}] 0.4 [expr {$y_sae + 0.15}] \
            WR m3 0 [expr {$y_wr - 0.15}] 0.4 [expr {$y_wr + 0.15}] \
            VDD m4 1.835 -1.6 2.135 -1.2 \
            VSS m2 0 [expr {$bottom + 0.5}] 0.22 [expr {$bottom + 0.9}]] {
        set y1 [expr {$y1 + ($layer eq "m4" ? 0 : $driver_y)}]
        set y2 [expr {$y2 + ($layer eq "m4" ? 0 : $driver_y)}]
        rect $layer $x1 $y1 $x2 $y2
        label_port $name $layer $x1 $y1 $x2 $y2
    }
}

proc data_ports {dx suffix} {
    global driver_y bottom y6
    foreach {name layer x1 y1 x2 y2} [list \
            DIN m4 3.24 $bottom 3.54 [expr {$bottom + 0.4}] \
            SA_Q m2 1.44 [expr {$y6 + 0.3}] 1.66 [expr {$y6 + 0.7}] \
            SA_QB m2 2.31 [expr {$y6 + 0.3}] 2.53 [expr {$y6 + 0.7}]] {
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $driver_y}]
        set y2 [expr {$y2 + $driver_y}]
        rect $layer $x1 $y1 $x2 $y2
        label_port $name$suffix $layer $x1 $y1 $x2 $y2
    }
}

# the slice: driver, the bit cells, precharge
proc draw_column {name rows} {
    global driver_y precharge_y y_pch
    slice_rows $rows
    load $name -quiet
    place driver 0 $driver_y
    pair m2 0 $driver_y 0.22 0
    pair m2 0.46 $driver_y 0.68 0
    rect m4 1.835 $driver_y 2.135 0
    place_cells bitcell
    place precharge 0 $precharge_y

    # PCH_B from the driver's rail up to the precharge on Metal4
    rect m4 3.27 [expr {$y_pch + $driver_y - 0.24}] 3.57 [expr {$precharge_y + 1.44}]
    via via3 3.42 [expr {$y_pch + $driver_y}]
    via via3 3.42 [expr {$precharge_y + 1.2}]
    common_ports
    data_ports 0 ""

    file mkdir build/layout
    gds write build/layout/$name.gds
}

draw_column column 16

# two slices abutted at the pitch
load column_pair -quiet
place column 0 0
place column $pitch 0
common_ports
data_ports 0 0
data_ports $pitch 1
gds write build/layout/column_pair.gds

draw_column column64 64

# replica cells on RWL, a count shared with spice/typeout.py
set handle [open spice/typeout.py]
set found [regexp -line {^REPLICA_CELLS = (\d+)} [read $handle] -> replica_cells]
close $handle
if {!$found} {
    error "no REPLICA_CELLS in spice/typeout.py"
}

# The replica: the column's pitch and height, the trip inverter where the column has its driver. The
# replica cells take the far end of the line (the top), so RBL falls as a bitline read from the far end does.
proc draw_replica {rows replica_cells} {
    global slice_bottom precharge_y cell_base cell_height y_trip_tie
    slice_rows $rows
    load replica -quiet
    place trip 0 0
    place_cells replica_cell
    place precharge 0 $precharge_y

    # wordlines on two Metal4 tracks: RWL for the replica cells, VSS for the idle ones
    set x_rwl 0.9
    set x_off 3.07
    set first [expr {$rows - $replica_cells}]
    set top_cell [expr {[lindex $cell_base end] + $cell_height}]
    set y_first [expr {[lindex $cell_base $first] + 0.1}]
    rect m4 [expr {$x_rwl - 0.15}] $y_first [expr {$x_rwl + 0.15}] $top_cell
    stack $x_off $y_trip_tie 4
    rect m4 [expr {$x_off - 0.15}] [expr {$y_trip_tie - 0.24}] [expr {$x_off + 0.15}] $top_cell
    for {set k 0} {$k < $rows} {incr k} {
        if {$k >= $first} {
            via via3 $x_rwl [wordline_y $k]
        } else {
            via via3 $x_off [wordline_y $k]
        }
    }

    # ports, and the replica bitline's name for probes
    set y_rtrip $slice_bottom
    foreach {name layer x1 y1 x2 y2} [list \
            RWL m4 [expr {$x_rwl - 0.15}] $y_first [expr {$x_rwl + 0.15}] [expr {$y_first + 0.4}] \
            PCH_B m3 0 [expr {$precharge_y + 1.05}] 0.4 [expr {$precharge_y + 1.35}] \
            RTRIP m2 1.875 $y_rtrip 2.095 [expr {$y_rtrip + 0.4}] \
            VDD m4 1.835 0.5 2.135 0.9 \
            VSS m2 0 [expr {$y_rtrip + 0.5}] 0.22 [expr {$y_rtrip + 0.9}]] {
        rect $layer $x1 $y1 $x2 $y2
        label_port $name $layer $x1 $y1 $x2 $y2
    }
    rect m2 0.46 -1.0 0.68 -0.6
    box values [fmt 0.46] [fmt -1.0] [fmt 0.68] [fmt -0.6]
    label rbl c m2

    gds write build/layout/replica.gds
}

draw_replica 64 $replica_cells
quit -noprompt
