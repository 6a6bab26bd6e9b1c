# cf_c2bank: C2 trim bank of one half, 3 x 3 units over their switches

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/draw.tcl
leaf_start $root cf_c2bank

set unit 10.95
set col_x {0.6 13.95 27.3}
set row_y {0.6 13.35 26.1}
set width 38.85
set height 37.65

# dummy strip around the array, at the units' own gaps (2.4 um across
# the columns, 1.8 um across the rows)
set strip 2.0
set strip_gap_x 2.4
set strip_gap_y 1.8
set south_edge [expr {-$strip_gap_y - $strip}]
set north_edge [expr {$height + $strip_gap_y + $strip}]

# The top plates are trimmed to 80% in x, so a landing in a column gap
# clears the neighbour's TopMetal1 by 1.64 um (TM1.b).
set cap [list w $unit l $unit ccov 80]
set tm1_inset 1.255

# per unit: row, column, top plate net, and the side and height of its landing
set units {
    {0 0 plate2 east 3.0}   {0 1 dummy west 8.0}   {0 2 plate2 west 3.0}
    {1 0 plate1 east 2.5}   {1 1 plate0 west 8.45} {1 2 plate1 west 2.5}
    {2 0 plate2 east 7.95}  {2 1 dummy east 2.95}  {2 2 plate2 west 7.95}
}

# TopMetal1 from a unit's plate over its edge to a TopVia1 at vx vy, on a
# Metal5 island (or on the unit's own Metal5 for a dummy)
proc top_landing {x y side vx vy} {
    global unit tm1_inset
    metal_box metal5 $vx $vy 0.31 0.31
    metal_box via5 $vx $vy 0.31 0.31
    if {$side eq "east"} {
        rect metal6 [expr {$x + $unit - $tm1_inset - 1.0}] [expr {$vy - 0.82}] [expr {$vx + 0.63}] [expr {$vy + 0.82}]
    } else {
        rect metal6 [expr {$vx - 0.63}] [expr {$vy - 0.82}] [expr {$x + $tm1_inset + 1.0}] [expr {$vy + 0.82}]
    }
}

# ------------------------------------------------------------------
# units, landings and dummy ties
foreach item $units {
    lassign $item row col net side rise
    set x [lindex $col_x $col]
    set y [lindex $row_y $row]
    place cap_cmim $cap [expr {$x + $unit / 2.0}] [expr {$y + $unit / 2.0}]
    set vy [expr {$y + $rise}]
    if {$net eq "dummy"} {
        # the top plate drops onto the dummy's own Metal5, just outside the MIM
        set vx [expr {$side eq "east" ? $x + $unit + 0.4 : $x - 0.4}]
        set ext [expr {$side eq "east" ? $x + $unit + 0.71 : $x - 0.71}]
        set edge [expr {$side eq "east" ? $x + $unit : $x}]
        rect metal5 [expr {min($ext, $edge)}] [expr {$vy - 0.31}] [expr {max($ext, $edge)}] [expr {$vy + 0.31}]
        top_landing $x $y $side $vx $vy
    } else {
        set vx [expr {$side eq "east" ? $x + $unit + 1.15 : $x - 1.15}]
        top_landing $x $y $side $vx $vy
        metal_box via4 $vx $vy 0.1 0.1
        metal_box metal4 $vx $vy 0.25 0.25
        set island($net,$row,$col) [list $vx $vy]
    }
}

# out: the bottom plates of the seven units joined down the side columns and across the middle row
foreach col {0 2} {
    set x [lindex $col_x $col]
    rect metal5 [expr {$x - 0.6}] 11.0 [expr {$x + $unit + 0.6}] 14.0
    rect metal5 [expr {$x - 0.6}] 24.0 [expr {$x + $unit + 0.6}] 26.7
}
rect metal5 11.5 17.4 14.0 20.2
rect metal5 24.8 17.4 27.4 20.2

# ------------------------------------------------------------------
# inverters under the lower dummy, one column per bit
set bits {2 15.4 1 19.2 0 23.0}
set y_nmos 3.0
set y_pmos 5.4

ptap 13.9 1.2 24.9 1.9
rect nwell 13.7 4.3 25.0 8.4
ntap 14.0 7.0 24.7 8.0

foreach {bit xi} $bits {
    mos sg13_hv_nmos $xi $y_nmos {w 0.3 l 0.45 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0}
    mos sg13_hv_pmos $xi $y_pmos {w 0.3 l 0.4 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0}

    # sources to the tap strips
    rect metal1 [expr {$xi - 0.545}] 1.5 [expr {$xi - 0.285}] [expr {$y_nmos + 0.08}]
    rect metal1 [expr {$xi - 0.52}] [expr {$y_pmos - 0.08}] [expr {$xi - 0.26}] 7.6

    # gates joined, input from the t line above
    rect metal1 [expr {$xi - 0.13}] [expr {$y_nmos + 0.29}] [expr {$xi + 0.13}] [expr {$y_pmos - 0.29}]
    metal_box via1 $xi 4.2 0.1 0.1

    # drains to the inverted line
    foreach y [list $y_nmos $y_pmos] {
        rect metal1 [expr {$xi + 0.26}] [expr {$y - 0.105}] [expr {$xi + 0.745}] [expr {$y + 0.105}]
        metal_box via1 [expr {$xi + 0.6}] $y 0.1 0.1
    }

    # t line from its port, t_n line from the drains
    rect metal3 [expr {$xi - 0.15}] $south_edge [expr {$xi + 0.15}] 0.8
    metal_box via2 $xi 0.55 0.1 0.1
}

# ------------------------------------------------------------------
# switches under the middle unit: MS row (t_n gates), then the plate
# lines, then the M row (t gates) with sum above it
set y_ms 14.6
set y_m 19.6
set plate_bus {plate1 16.2 plate2 16.9 plate0 17.6}
set sum_y 21.5
# M fingers of 1.7 um: count and centre offset from the bit's t line
set fingers {2 {4 1.9} 1 {2 1.5} 0 {1 1.2}}

ptap 13.9 12.5 24.9 13.2

# A Metal4 vss plane under the lower dummy and the switches shields the
# t lines from out. It is drawn first, so the holes for the out drops
# are cut before their vias go in.
rect metal4 13.7 0 25.0 21.0

foreach {bit xi} $bits {
    set plate plate$bit
    set y_plate [dict get $plate_bus $plate]
    rect metal2 [expr {$xi - 0.13}] 0.3 [expr {$xi + 0.13}] [expr {$y_m - 0.96}]
    rect metal2 [expr {$xi + 0.47}] [expr {$y_nmos - 0.15}] [expr {$xi + 0.73}] [expr {$y_ms - 0.3}]

    # MS: gate from t_n, source to the plate line, drain up to out
    set xc [expr {$xi + 1.1}]
    mos sg13_lv_nmos $xc $y_ms {w 0.3 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0}
    rect metal1 [expr {$xi + 0.45}] [expr {$y_ms - 0.6}] [expr {$xc + 0.13}] [expr {$y_ms - 0.29}]
    metal_box via1 [expr {$xi + 0.6}] [expr {$y_ms - 0.45}] 0.1 0.1
    foreach xs [list [expr {$xc - 0.255}] [expr {$xc + 0.255}]] {
        rect metal1 [expr {$xs - 0.13}] [expr {$y_ms - 0.08}] [expr {$xs + 0.13}] [expr {$y_ms + 0.6}]
        metal_box via1 $xs [expr {$y_ms + 0.4}] 0.1 0.1
    }
    set xs [expr {$xc - 0.255}]
    rect metal2 [expr {$xs - 0.13}] [expr {$y_ms + 0.25}] [expr {$xs + 0.13}] [expr {$y_plate + 0.2}]
    metal_box via2 $xs $y_plate 0.1 0.1
    set xs [expr {$xc + 0.255}]
    set yo [expr {$y_ms + 0.4}]
    box [expr {$xs - 0.75}] [expr {$yo - 0.75}] [expr {$xs + 0.75}] [expr {$yo + 0.75}]
    erase metal4
    metal_box metal2 $xs $yo 0.15 0.25
    metal_box via2 $xs $yo 0.1 0.1
    metal_box metal3 $xs $yo 0.25 0.25
    metal_box via3 $xs $yo 0.1 0.1
    metal_box metal4 $xs $yo 0.25 0.25
    metal_box via4 $xs $yo 0.1 0.1

    # M: fingers of 1.7 um, gate bar below from t, drains down to the plate line, sources up to sum
    lassign [dict get $fingers $bit] count offset
    set xm [expr {$xi + $offset}]
    mos sg13_lv_nmos $xm $y_m [list w 1.7 l 0.25 nf $count viasrc 0 viadrn 0 viagate 0 topc 0]
    set last [expr {$xm + ($count - 1) * 0.315}]
    rect metal1 [expr {$xi - 0.15}] [expr {$y_m - 1.25}] [expr {$last + 0.13}] [expr {$y_m - 0.97}]
    metal_box via1 $xi [expr {$y_m - 1.11}] 0.1 0.1
    for {set i 0} {$i <= $count} {incr i} {
        set xs [expr {$xm + ($i - $count / 2.0) * 0.63}]
        if {$i % 2 == 0} {
            metal_box via1 $xs [expr {$y_m + 0.45}] 0.1 0.1
            rect metal2 [expr {$xs - 0.13}] [expr {$y_m + 0.3}] [expr {$xs + 0.13}] [expr {$sum_y + 0.2}]
            metal_box via2 $xs $sum_y 0.1 0.1
        } else {
            metal_box via1 $xs [expr {$y_m - 0.45}] 0.1 0.1
            rect metal2 [expr {$xs - 0.13}] [expr {$y_plate - 0.2}] [expr {$xs + 0.13}] [expr {$y_m - 0.3}]
            metal_box via2 $xs $y_plate 0.1 0.1
        }
    }
    # MS source and the first drain meet at the plate line
    rect metal2 [expr {$xc - 0.385}] [expr {$y_plate - 0.2}] [expr {$xm - ($count / 2.0 - 1) * 0.63 + 0.13}] [expr {$y_plate + 0.2}]
}

# plate lines, from the landings in the gaps
rect metal3 12.45 16.0 26.4 16.4
rect metal3 10.75 16.7 28.1 17.1
rect metal3 12.55 17.4 24.7 17.8
foreach {net row col} {plate1 1 0 plate1 1 2 plate0 1 1} {
    lassign $island($net,$row,$col) vx vy
    set y_plate [dict get $plate_bus $net]
    rect metal4 [expr {$vx - 0.25}] [expr {min($vy, $y_plate) - 0.25}] [expr {$vx + 0.25}] [expr {max($vy, $y_plate) + 0.25}]
    metal_box via3 $vx $y_plate 0.1 0.1
}
foreach {xline col} {11.0 0 27.85 2} {
    rect metal4 [expr {$xline - 0.25}] 3.35 [expr {$xline + 0.25}] 34.3
    foreach row {0 2} {
        lassign $island(plate2,$row,$col) vx vy
        rect metal4 [expr {min($vx, $xline) - 0.25}] [expr {$vy - 0.25}] [expr {max($vx, $xline) + 0.25}] [expr {$vy + 0.25}]
    }
    metal_box via3 $xline 16.9 0.1 0.1
}

# sum line to the north edge, under the upper dummy
rect metal3 15.0 [expr {$sum_y - 0.2}] 24.7 [expr {$sum_y + 0.2}]
rect metal3 19.2 [expr {$sum_y - 0.2}] 19.6 $north_edge

# ------------------------------------------------------------------
# vss
foreach x {17.4 21.2 24.6} { stack $x 1.55 1 4 }
foreach x {14.2 24.6} { stack $x 12.85 1 4 }
foreach {x y} {14.5 11.0 24.3 11.0 14.5 2.5 24.3 2.5} { metal_box via4 $x $y 0.1 0.1 }
rect metal4 15.0 20.5 16.0 27.0
metal_box via4 15.5 26.5 0.1 0.1

# vdd from the n-well tap down to the south edge
stack 14.5 7.5 1 3
rect metal3 14.35 $south_edge 14.65 7.65

# out from the bottom plate at the north edge
metal_box via4 33.0 37.2 0.1 0.1
rect metal4 32.75 36.95 33.25 $north_edge

# ------------------------------------------------------------------
# dummy ring, tied to the vss port under the bottom strip
dummy_ring $width $height $strip_gap_x $strip_gap_y $strip
rect metal4 17.0 $south_edge 18.0 0
metal_box via4 17.5 [expr {$south_edge / 2.0}] 0.1 0.1

# ------------------------------------------------------------------
# ports
port_label sum metal3 19.2 [expr {$north_edge - 0.3}] 19.6 $north_edge
port_label out metal4 32.75 [expr {$north_edge - 0.3}] 33.25 $north_edge
foreach {bit xi} $bits {
    port_label t$bit metal3 [expr {$xi - 0.15}] $south_edge [expr {$xi + 0.15}] [expr {$south_edge + 0.3}]
}
port_label vdd metal3 14.35 $south_edge 14.65 [expr {$south_edge + 0.3}]
port_label vss metal4 17.0 $south_edge 18.0 [expr {$south_edge + 0.3}]

leaf_finish $root cf_c2bank
quit -noprompt
