# cf_c1bank: C1 trim bank, both sides' units in one 4 x 4 array over their switches

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/draw.tcl
leaf_start $root cf_c1bank

set unit 28.08
set col_x {0.6 31.08 60.96 91.44}
set row_y {0.6 30.48 60.36 90.24}
set width 120.12
set height 118.92

# dummy strip around the array, as far from the outer units as the units
# are from each other across the middle gap and the rows
set strip 2.0
set strip_gap 1.8
set ring [expr {$strip_gap + $strip}]
set south_edge [expr {-$ring}]
set north_edge [expr {$height + $ring}]

# The top plates are trimmed in x, so a landing in a column gap clears
# the neighbour's TopMetal1 by 1.64 um (TM1.b).
set cap [list w $unit l $unit ccov 93.75]
set tm1_inset 1.065

# Checkerboard of the two sides, each the mirror image of the other.
# Per unit: row, column, side, bit (d for a dummy), and the side its top plate lands on.
set units {
    {0 0 p 2 east} {0 1 n 1 west} {0 2 p 1 east} {0 3 n 2 west}
    {1 0 n d east} {1 1 p 2 west} {1 2 n 2 east} {1 3 p d west}
    {2 0 p 0 east} {2 1 n 2 west} {2 2 p 2 east} {2 3 n 0 west}
    {3 0 n 2 east} {3 1 p 1 west} {3 2 n 1 east} {3 3 p 2 west}
}
# units that also carry their bit's MSP or MSN
set hold_hosts {0,0 0,1 0,2 0,3 2,0 2,3}

# a landing sits this high in its unit: the outer columns high, the inner ones low
set landing_rise {0 21.0 1 7.0 2 7.0 3 21.0}

# ap and an lines in the two landing gaps (Metal4), ap on the left of each
set gap_line {ap,0 27.6 an,0 32.2 ap,2 87.92 an,2 92.52}

# trim bundle under each column (Metal2), offsets in the unit
set bundle {vss 11.95 t0 12.55 t1 13.15 t2 13.75 t0_n 14.35 t1_n 14.95 t2_n 15.55 vss_right 16.15}

proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        metal_box via$level $x $y 0.1 0.1
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {
            metal_box metal1 $x $y 0.25 0.15
        } else {
            metal_box metal$level $x $y 0.25 0.25
        }
    }
}

# ------------------------------------------------------------------
# units, top plate landings and dummy ties
foreach item $units {
    lassign $item row col side bit gap_side
    set x [lindex $col_x $col]
    set y [lindex $row_y $row]
    place cap_cmim $cap [expr {$x + $unit / 2.0}] [expr {$y + $unit / 2.0}]
    set vy [expr {$y + [dict get $landing_rise $col]}]
    set east [expr {$gap_side eq "east"}]
    if {$bit eq "d"} {
        # the top plate drops onto the dummy's own Metal5, just outside the MIM
        set vx [expr {$east ? $x + $unit + 0.4 : $x - 0.4}]
        set outer [expr {$east ? $x + $unit + 0.71 : $x - 0.71}]
        set edge [expr {$east ? $x + $unit : $x}]
        rect metal5 [expr {min($outer, $edge)}] [expr {$vy - 0.31}] [expr {max($outer, $edge)}] [expr {$vy + 0.31}]
    } else {
        set vx [expr {$east ? $x + $unit + 1.15 : $x - 1.15}]
        set gap [expr {$col < 2 ? 0 : 2}]
        set line_x [dict get $gap_line a$side,$gap]
        metal_box via4 $vx $vy 0.1 0.1
        rect metal4 [expr {min($vx, $line_x) - 0.25}] [expr {$vy - 0.25}] [expr {max($vx, $line_x) + 0.25}] [expr {$vy + 0.25}]
    }
    metal_box metal5 $vx $vy 0.31 0.31
    metal_box via5 $vx $vy 0.31 0.31
    if {$east} {
        rect metal6 [expr {$x + $unit - $tm1_inset - 1.0}] [expr {$vy - 0.82}] [expr {$vx + 0.63}] [expr {$vy + 0.82}]
    } else {
        rect metal6 [expr {$vx - 0.63}] [expr {$vy - 0.82}] [expr {$x + $tm1_inset + 1.0}] [expr {$vy + 0.82}]
    }
}

# ap and an lines, joined along the north edge
foreach {key x} $gap_line {
    set net [lindex [split $key ,] 0]
    set top [expr {$net eq "ap" ? 116.8 : 117.8}]
    rect metal4 [expr {$x - 0.3}] 7.0 [expr {$x + 0.3}] [expr {$top + 0.2}]
    metal_box via3 $x $top 0.1 0.1
}
rect metal3 27.3 116.6 88.22 117.0
rect metal3 31.9 117.6 92.82 118.0
rect metal3 27.75 116.6 28.15 $north_edge
rect metal3 92.25 117.6 92.65 $north_edge

# ------------------------------------------------------------------
# switches under every unit: MP or MN to vss on the unit's own bit
foreach item $units {
    lassign $item row col side bit gap_side
    set x [lindex $col_x $col]
    set y [lindex $row_y $row]
    set ym [expr {$y + 14.0}]
    set xm [expr {$x + 19.5}]
    set vss_line [expr {$x + [dict get $bundle vss_right]}]

    ptap [expr {$x + 17.5}] [expr {$y + 10.0}] [expr {$x + 21.5}] [expr {$y + 10.7}]
    rect metal1 [expr {$vss_line - 0.15}] [expr {$y + 10.2}] [expr {$x + 17.8}] [expr {$y + 10.5}]
    metal_box via1 $vss_line [expr {$y + 10.35}] 0.1 0.1
    if {$bit eq "d"} continue

    mos sg13_lv_nmos $xm $ym {w 2 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0}
    set t_line [expr {$x + [dict get $bundle t$bit]}]
    rect metal1 [expr {$t_line - 0.15}] [expr {$ym - 1.45}] [expr {$xm + 0.13}] [expr {$ym - 1.14}]
    metal_box via1 $t_line [expr {$ym - 1.295}] 0.1 0.1
    rect metal1 [expr {$vss_line - 0.15}] [expr {$ym + 0.35}] [expr {$xm - 0.125}] [expr {$ym + 0.65}]
    metal_box via1 $vss_line [expr {$ym + 0.5}] 0.1 0.1
    rect metal1 [expr {$xm + 0.125}] [expr {$ym - 0.15}] [expr {$x + 21.25}] [expr {$ym + 0.15}]
    via_stack [expr {$x + 21.0}] $ym 1 5

    # MSP or MSN to ap or an, beside the landing gap
    if {"$row,$col" ni $hold_hosts} continue
    set east [expr {$gap_side eq "east"}]
    set xs [expr {$east ? $x + 25.0 : $x + $unit - 25.0}]
    set ys [expr {$y + 8.0}]
    set gap [expr {$col < 2 ? 0 : 2}]
    set line_x [dict get $gap_line a$side,$gap]
    set tn_line [expr {$x + [dict get $bundle t${bit}_n]}]
    mos sg13_lv_nmos $xs $ys {w 0.3 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0}
    rect metal1 [expr {min($tn_line, $xs) - 0.15}] [expr {$ys - 0.6}] [expr {max($tn_line, $xs) + 0.15}] [expr {$ys - 0.29}]
    metal_box via1 $tn_line [expr {$ys - 0.445}] 0.1 0.1
    set toward [expr {$east ? 1 : -1}]
    set plate_x [expr {$xs - $toward * 0.255}]
    set drain_x [expr {$xs + $toward * 0.255}]
    rect metal1 [expr {$plate_x - 0.13}] [expr {$ys - 0.08}] [expr {$plate_x + 0.13}] [expr {$ys + 0.9}]
    via_stack $plate_x [expr {$ys + 0.9}] 1 5
    rect metal1 [expr {min($drain_x, $line_x)}] [expr {$ys - 0.1}] [expr {max($drain_x, $line_x)}] [expr {$ys + 0.1}]
    via_stack $line_x $ys 1 4
}

# dummies: bottom plate to the bundle's vss line beside them
via_stack 12.45 35.48 2 5
via_stack 107.69 35.48 2 5

# ------------------------------------------------------------------
# bottom plates of a bit joined under the array: Metal4 down the
# columns, Metal3 along the row gaps, a via4 into each unit on the way
set plate_routes {
    plate_p2 {v 24.6 15 28.38 15  h 28.38 24.6 34.08  v 34.08 28.38 58.26 44
              h 58.26 34.08 63.96  v 63.96 58.26 88.14 74  h 88.14 63.96 94.44  v 94.44 88.14 100 100}
    plate_n2 {v 95.52 15 28.38 15  h 28.38 86.04 95.52  v 86.04 28.38 59.06 44
              h 59.06 56.16 86.04  v 56.16 59.06 88.14 74  h 88.14 25.68 56.16  v 25.68 88.14 100 100}
    plate_p1 {v 68.96 15 29.18 15  h 29.18 39.08 68.96  v 39.08 29.18 100 100}
    plate_n1 {v 51.16 15 29.98 15  h 29.98 51.16 81.04  v 81.04 29.98 100 100}
}
dict for {net route} $plate_routes {
    while {[llength $route]} {
        set route [lassign $route kind]
        if {$kind eq "v"} {
            set route [lassign $route x y1 y2 drop]
            rect metal4 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
            metal_box via4 $x $drop 0.1 0.1
        } else {
            set route [lassign $route y x1 x2]
            rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]
            metal_box via3 $x1 $y 0.1 0.1
            metal_box via3 $x2 $y 0.1 0.1
        }
    }
}

# ------------------------------------------------------------------
# trim lines: one bundle up each column, fed along the south edge
set feed {t0 0.95 t1 1.55 t2 2.15 t0_n 2.75 t1_n 3.35 t2_n 3.95 vss 4.55}
dict for {net y} $feed {
    rect metal3 12.2 [expr {$y - 0.15}] 107.9 [expr {$y + 0.15}]
}
foreach x $col_x {
    dict for {net offset} $bundle {
        set line [expr {$x + $offset}]
        set feed_y [dict get $feed [expr {$net eq "vss_right" ? "vss" : $net}]]
        rect metal2 [expr {$line - 0.15}] [expr {$feed_y - 0.2}] [expr {$line + 0.15}] 105.5
        metal_box via2 $line $feed_y 0.1 0.1
    }
}

# Metal3 vss over each bundle, clear of the plate tracks in the row gaps,
# and Metal4 vss over the feed and the inverters, clear of the port
# stubs. They shield the t lines from the plates, which follow ap and an.
foreach x $col_x {
    set line_left [expr {$x + [dict get $bundle vss]}]
    set line_right [expr {$x + [dict get $bundle vss_right]}]
    foreach y $row_y {
        set bottom [expr {$y == [lindex $row_y 0] ? 5.1 : $y + 0.7}]
        set top [expr {$y == [lindex $row_y end] ? 105.5 : $y + 26.9}]
        rect metal3 [expr {$line_left - 0.15}] $bottom [expr {$line_right + 0.15}] $top
        foreach line [list $line_left $line_right] {
            metal_box via2 $line [expr {$bottom + 0.4}] 0.1 0.1
            metal_box via2 $line [expr {$top - 0.4}] 0.1 0.1
        }
    }
}
foreach {x1 x2} {12.2 54.5 57.5 65.9 67.1 107.9} {
    rect metal4 $x1 0.4 $x2 4.85
    metal_box via3 [expr {$x1 + 0.4}] [dict get $feed vss] 0.1 0.1
    metal_box via3 [expr {$x2 - 0.4}] [dict get $feed vss] 0.1 0.1
}
rect metal4 53.0 4.85 65.9 12.8

# thick-oxide inverters in the middle of the south edge
set bits {2 56.0 1 59.8 0 63.6}
set y_nmos 7.2
set y_pmos 9.6
ptap 53.0 5.3 67.0 6.0
rect nwell 53.3 8.5 67.4 12.6
ntap 53.6 11.2 67.1 12.2
foreach {bit xi} $bits {
    mos sg13_hv_nmos $xi $y_nmos {w 0.3 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}
    mos sg13_hv_pmos $xi $y_pmos {w 0.3 l 0.4 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0}
    rect metal1 [expr {$xi - 0.545}] 5.6 [expr {$xi - 0.285}] [expr {$y_nmos + 0.08}]
    rect metal1 [expr {$xi - 0.52}] [expr {$y_pmos - 0.08}] [expr {$xi - 0.26}] 11.8
    rect metal1 [expr {$xi - 0.13}] [expr {$y_nmos + 0.29}] [expr {$xi + 0.13}] [expr {$y_pmos - 0.29}]
    set y_gate [expr {($y_nmos + $y_pmos) / 2.0}]
    metal_box via1 $xi $y_gate 0.1 0.1
    foreach y [list $y_nmos $y_pmos] {
        rect metal1 [expr {$xi + 0.26}] [expr {$y - 0.105}] [expr {$xi + 0.745}] [expr {$y + 0.105}]
        metal_box via1 [expr {$xi + 0.6}] $y 0.1 0.1
    }
    set y_in [dict get $feed t$bit]
    set y_out [dict get $feed t${bit}_n]
    rect metal2 [expr {$xi - 0.13}] [expr {$y_in - 0.2}] [expr {$xi + 0.13}] [expr {$y_gate + 0.15}]
    metal_box via2 $xi $y_in 0.1 0.1
    rect metal2 [expr {$xi + 0.47}] [expr {$y_out - 0.2}] [expr {$xi + 0.73}] [expr {$y_pmos + 0.15}]
    metal_box via2 [expr {$xi + 0.6}] $y_out 0.1 0.1
}
via_stack 53.3 5.65 1 3
rect metal3 53.05 4.4 53.55 5.8

# ------------------------------------------------------------------
# dummy ring, tied to the vss port under the bottom strip
dummy_ring $width $height $strip_gap $strip_gap $strip
metal_box metal4 58.0 [expr {$south_edge / 2.0}] 0.25 0.25
metal_box via4 58.0 [expr {$south_edge / 2.0}] 0.1 0.1

# ------------------------------------------------------------------
# ports
set south {t0 55.0 t1 56.0 t2 57.0 vss 58.0}
dict for {net x} $south {
    set y [dict get $feed $net]
    rect metal4 [expr {$x - 0.2}] $south_edge [expr {$x + 0.2}] [expr {$y + 0.25}]
    metal_box via3 $x $y 0.1 0.1
}

# vdd from the n-well tap
via_stack 66.5 11.7 1 4
rect metal4 66.3 $south_edge 66.7 11.7

port_label ap metal3 27.75 [expr {$north_edge - 0.3}] 28.15 $north_edge
port_label an metal3 92.25 [expr {$north_edge - 0.3}] 92.65 $north_edge
dict for {net x} $south {
    port_label $net metal4 [expr {$x - 0.2}] $south_edge [expr {$x + 0.2}] [expr {$south_edge + 0.3}]
}
port_label vdd metal4 66.3 $south_edge 66.7 [expr {$south_edge + 0.3}]

leaf_finish $root cf_c1bank
quit -noprompt
