# cf_order: C3, C1's addition and C2's second-order part with their banks, switches and mode decode

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/draw.tcl
leaf_start $root cf_order

# wires 0.3 um wide, cuts and risers
proc hw {layer y x1 x2} {
    global xmax
    set left [expr {max(min($x1, $x2) - 0.15, 0)}]
    set right [expr {min(max($x1, $x2) + 0.15, $xmax)}]
    rect $layer $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

proc vw {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 0.2 um wide from a cut down to Metal1 at y1 to one up to Metal3 at y2
proc riser {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
    cut 1 $x $y1
    cut 2 $x $y2
}

proc line {x y1 y2} {
    vw metal4 $x $y1 $y2
    cut 3 $x $y1
    cut 3 $x $y2
}

# ------------------------------------------------------------------
# capacitors

# The generator clips w and l to 30 um unless its limits are raised.
proc cap {w l x y} {
    set params [list w $w l $l]
    if {$w > 30 || $l > 30} {lappend params wmax 70 lmax 70}
    place cap_cmim $params $x $y
}

# top plate past an edge (dir 1 north, -1 south) to a landing at x, down to Metal4
proc top_out {x yedge dir} {
    set y [expr {$yedge + $dir * 1.5}]
    set inner [expr {$yedge - $dir * 0.5}]
    rect metal6 [expr {$x - 0.82}] [expr {min($y, $inner)}] [expr {$x + 0.82}] [expr {max($y, $inner)}]
    landing $x $y
    stack $x $y 4 5
    return $y
}

# square MIM at x y, landing dx from its centre
proc unit {w x y dir dx} {
    cap $w $w $x $y
    return [top_out [expr {$x + $dx}] [expr {$y + $dir * $w / 2.0}] $dir]
}

# Dummies have their top plate landed on a tab of their own bottom plate,
# which is tied to vss from below.
proc dummy {w l x y dir} {
    cap $w $l $x $y
    set yedge [expr {$y + $dir * $l / 2.0}]
    set yland [expr {$yedge + $dir * 1.5}]
    rect metal5 [expr {$x - 0.31}] [expr {min($yedge, $yland + $dir * 0.31)}] [expr {$x + 0.31}] [expr {max($yedge, $yland + $dir * 0.31)}]
    rect metal6 [expr {$x - 0.82}] [expr {min($yland, $yedge - $dir * 0.5)}] [expr {$x + 0.82}] [expr {max($yland, $yedge - $dir * 0.5)}]
    landing $x $yland
}

# ------------------------------------------------------------------
# devices

# MOS with its gate contacts joined on one side; returns the x of its strips
proc fet {type x ybot w l nf {side top}} {
    set pitch [expr {$l + 0.38}]
    set yc [expr {$ybot + $w / 2.0}]
    if {$side eq "top"} {
        mos $type $x $yc [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 botc 0]
        set y1 [expr {$ybot + $w + 0.14}]
    } else {
        mos $type $x $yc [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 topc 0]
        set y1 [expr {$ybot - 0.44}]
    }
    set half [expr {($nf - 1) * $pitch / 2.0 + 0.215}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + 0.3}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]}
    return $strips
}

# NMOS of a switch row: gate up to its rail, even strips down to one
# Metal3 level and odd strips to another, through Metal2 bars under it
proc sw {x ybot w l nf gate even odd} {
    set strips [fet sg13_lv_nmos $x $ybot $w $l $nf]
    set ya [expr {$ybot - 0.7}]
    set yb [expr {$ybot - 1.5}]
    for {set i 0} {$i <= $nf} {incr i} {
        set s [lindex $strips $i]
        set parity [expr {$i % 2}]
        set yv [expr {$parity ? $yb : $ya}]
        rect metal1 [expr {$s - 0.13}] [expr {$yv - 0.15}] [expr {$s + 0.13}] [expr {$ybot + 0.1}]
        cut 1 $s $yv
        lappend group($parity) $s
    }
    foreach parity {0 1} yv [list $ya $yb] target [list $even $odd] {
        set first [lindex $group($parity) 0]
        hw metal2 $yv $first [lindex $group($parity) end]
        rect metal2 [expr {$first - 0.1}] [expr {$target - 0.15}] [expr {$first + 0.1}] [expr {$yv + 0.15}]
        cut 2 $first $target
    }
    set yg [expr {$ybot + $w + 0.29}]
    cut 1 $x $yg
    rect metal2 [expr {$x - 0.1}] [expr {$yg - 0.15}] [expr {$x + 0.1}] [expr {$gate + 0.15}]
    cut 2 $x $gate
}

# substrate ties under a vss rail
proc tie_row {x1 x2 y cuts} {
    ptap $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    foreach x $cuts {stack $x $y 1 3}
}

# ------------------------------------------------------------------
# floorplan, 170.81 x 165.61 um
# Row 1 (north) holds C1's addition and C3, row 2 the banks of C1 and
# C3, row 3 C2's parts and banks. Every top plate lands 1.5 um past an
# edge of its MIM, in a gap of 3.8 um or at the cell's edge; other gaps
# are 1.8 um.

set xmax 170.81
set w3 66.78
set w3u 26.90
set w1 32.45
set w1u 13.05
set w2 34.43
set w2u 9.78

# row 1. C1's pair sits 1.72 um low, so that its north landing stays
# within the cell and its south one clears C1's bank, which is as low.
set y1lo 98.23
set y1hi [expr {$y1lo + $w3}]
set xc1 [expr {0.6 + $w1 / 2.0}]
set xa [expr {0.6 + $w1 + 1.8 + $w3 / 2.0}]
set xb [expr {$xa + $w3 + 1.8}]
unit $w1 $xc1 [expr {$y1hi - 1.72 - $w1 / 2.0}] 1 [expr {18.0 - $xc1}]
unit $w1 $xc1 [expr {$y1lo - 1.72 + $w1 / 2.0}] -1 [expr {28.0 - $xc1}]
unit $w3 $xa [expr {$y1lo + $w3 / 2.0}] -1 [expr {100.5 - $xa}]
unit $w3 $xb [expr {$y1lo + $w3 / 2.0}] -1 [expr {104.56 - $xb}]

# row 2, C3's bank in two rows of four: bit 2 at the corners, bit 1 on a
# diagonal, bit 0 and a dummy in the middle. Tops of the north row are
# the p nodes, landed north, and of the south row the n nodes.
set ys2 [expr {38.83 + $w3u / 2.0}]
set yn2 [expr {$ys2 + $w3u + 1.8}]
set c3cols {}
for {set c 0} {$c < 4} {incr c} {lappend c3cols [expr {52.95 + $w3u / 2.0 + $c * ($w3u + 1.8)}]}
foreach c {0 1 2 3} north {c3p2 c3p1 c3p0 c3p2} south {c3n2 dummy c3n1 c3n2} \
        nx {64.0 92.7 118.0 150.1} sx {68.8 95.1 126.2 154.9} {
    set xc [lindex $c3cols $c]
    unit $w3u $xc $yn2 1 [expr {$nx - $xc}]
    if {$south eq "dummy"} {
        dummy $w3u $w3u $xc $ys2 -1
    } else {
        unit $w3u $xc $ys2 -1 [expr {$sx - $xc}]
    }
}

# C1's bank, three by three: bit 2 at the corners, bit 1 north and south
# of bit 0 in the centre, dummies west and east of it
set c1cols {}
for {set c 0} {$c < 3} {incr c} {lappend c1cols [expr {4.5 + $w1u / 2.0 + $c * ($w1u + 1.8)}]}
set yr2n [expr {92.71 - $w1u / 2.0}]
set yr2m [expr {$yr2n - $w1u - 1.8}]
set yr2s [expr {$yr2m - $w1u - 3.8}]
foreach c {0 1 2} nx {8.6 21.0 38.3} sx {13.4 24.4 43.1} {
    set xc [lindex $c1cols $c]
    unit $w1u $xc $yr2n 1 [expr {$nx - $xc}]
    unit $w1u $xc $yr2s -1 [expr {$sx - $xc}]
    if {$c == 1} {
        unit $w1u $xc $yr2m -1 [expr {27.6 - $xc}]
    } else {
        dummy $w1u $w1u $xc $yr2m -1
    }
}

# dummy strips beside the banks
foreach x {1.65 50.1 168.8} {dummy 2.1 55.6 $x [expr {(38.83 + 94.43) / 2.0}] -1}

# row 3: C2's fixed parts mirrored about x = 35.93, its banks in rows of
# seven (2 1 2 0 2 1 2) on one bottom plate each, the positive half north
set xc2p [expr {0.6 + $w2 / 2.0}]
set xc2n [expr {$xc2p + $w2 + 1.8}]
unit $w2 $xc2p [expr {0.6 + $w2 / 2.0}] 1 [expr {30.0 - $xc2p}]
unit $w2 $xc2n [expr {0.6 + $w2 / 2.0}] 1 [expr {41.86 - $xc2n}]
set c2units {}
for {set i 0} {$i < 7} {incr i} {lappend c2units [expr {76.96 + $w2u / 2.0 + $i * ($w2u + 1.8)}]}
set yc2n [expr {0.6 + $w2u / 2.0}]
set yc2p [expr {$yc2n + $w2u + 3.8}]
foreach x $c2units {
    unit $w2u $x $yc2p 1 2.0
    unit $w2u $x $yc2n 1 -2.0
}
foreach y [list $yc2n $yc2p] {
    rect metal5 [expr {[lindex $c2units 0] - 5.49}] [expr {$y - 5.49}] [expr {[lindex $c2units end] + 5.49}] [expr {$y + 5.49}]
}
foreach x {74.11 159.07} {dummy 2.1 [expr {$yc2p - $yc2n + $w2u}] $x [expr {($yc2n + $yc2p) / 2.0}] 1}

# ------------------------------------------------------------------
# switch rows
# Each row has its signal rails and a node level below the switches and
# its gate rails above, with the vss rail of the substrate ties between
# the gate rails and the switches. Nodes go to the plates on Metal4 lines.

# rail heights
array set rail {
    an2 52.2 ap2 52.9 mn2 53.6 mp2 54.3 cmref2 55 node2 51.4 vss2 74.9
    third0 75.8 third0_n 76.5 third1 77.2 third1_n 77.9 third2 78.6 third2_n 79.3
    nodeA 98.6 nodeB 99.3 an1 100 ap1 100.7 mn1 101.4 mp1 102.1 cmref1 102.8 vss1 116.5
    third 117.4 second 118.1
    outp 0.6 outn 1.3 sump 2.0 sumn 2.7 node3 3.5 vss3 12.4
    second3 19.0 third3 19.7 second0 20.4 second0_n 21.1 second1 21.8 second1_n 22.5
    second2 23.2 second2_n 23.9
}

# row 2: switches of the banks, each with its hold to cmref beside it
set ybot 57.5
foreach {xp xn w bit p n} {
    8.285 13.085 4 2 ap an
    20.685 24.085 2 1 ap an
    27.285 30.485 1 0 ap an
    63.685 68.485 16 2 mp mn
    92.385 97.185 8 1 mp mn
    117.685 121.085 4 0 mp mn
} {
    foreach xs [list $xp $xn] net [list $p $n] {
        sw $xs $ybot $w 0.25 1 $rail(third$bit) $rail(${net}2) $rail(node2)
        sw [expr {$xs + 1.515}] $ybot 0.3 0.13 1 $rail(third${bit}_n) $rail(node2) $rail(cmref2)
        hw metal3 $rail(node2) [expr {$xs + 0.315}] [expr {$xs + 1.26}]
    }
}
tie_row 7.6 124.0 $rail(vss2) {17.0 34.0 60.0 75.0 85.0 110.0 123.5}

# row 1: C1's addition and C3
set ybot 105.3
sw 14.0 $ybot 6 0.25 2 $rail(third) $rail(ap1) $rail(nodeA)
sw 16.0 $ybot 0.3 0.13 1 $rail(second) $rail(nodeA) $rail(cmref1)
sw 22.0 $ybot 6 0.25 2 $rail(third) $rail(an1) $rail(nodeB)
sw 24.0 $ybot 0.3 0.13 1 $rail(second) $rail(nodeB) $rail(cmref1)
sw 98.0 $ybot 10 0.25 5 $rail(third) $rail(mp1) $rail(nodeA)
sw 100.5 $ybot 0.3 0.13 1 $rail(second) $rail(nodeA) $rail(cmref1)
sw 104.56 $ybot 0.3 0.13 1 $rail(second) $rail(nodeB) $rail(cmref1)
sw 107.06 $ybot 10 0.25 5 $rail(third) $rail(mn1) $rail(nodeB)
tie_row 7.6 110.0 $rail(vss1) {11.0 19.0 40.0 60.0 80.0 95.0 102.5}

# row 3: C2's parts and banks, each switch with its hold to the output
set ybot 5.8
sw 27.0 $ybot 5 0.25 3 $rail(second3) $rail(sump) $rail(node3)
sw 29.2 $ybot 0.3 0.13 1 $rail(third3) $rail(node3) $rail(outn)
sw 42.66 $ybot 0.3 0.13 1 $rail(third3) $rail(node3) $rail(outp)
sw 44.86 $ybot 5 0.25 3 $rail(second3) $rail(sumn) $rail(node3)
hw metal3 $rail(node3) 26.685 30.0
hw metal3 $rail(node3) 41.86 44.545
foreach {x w bit} {91.115 2.6 1 102.695 5.2 2 114.275 1.3 0} {
    foreach half {0 1} sum {sumn sump} out {outp outn} {
        set xs [expr {$x + $half * 4.0}]
        sw $xs $ybot $w 0.25 1 $rail(second$bit) $rail($sum) $rail(node3)
        sw [expr {$xs + 1.515}] $ybot 0.3 0.13 1 $rail(second${bit}_n) $rail(node3) $rail($out)
        hw metal3 $rail(node3) [expr {$xs + 0.315}] [expr {$xs + 1.26}]
    }
}
tie_row 10.0 122.0 $rail(vss3) {15.0 35.9 55.0 100.0 111.0 121.5}

# rails from x1 to x2
foreach {net x1 x2} {
    an2 0 30.17  ap2 0 26.97  mn2 0 120.77  mp2 0 117.37  cmref2 3.4 122.855  vss2 1.65 168.4
    third0 27.285 166.8  third0_n 28.8 167.4  third1 20.685 168.0  third1_n 22.2 168.6
    third2 8.285 169.2  third2_n 9.8 169.8
    an1 4.2 21.37  ap1 5.0 13.37  mn1 5.8 105.485  mp1 6.6 96.425  cmref1 3.4 170.81  vss1 7.4 170.81
    third 14.0 162.6  second 16.0 162.0
    outp 38.36 116.055  outn 12.0 120.055  sump 26.055 117.96  sumn 37.36 113.96  vss3 7.4 159.07
    second3 27.0 162.0  third3 29.2 162.6  second0 114.275 163.2  second0_n 115.79 163.8
    second1 91.115 164.4  second1_n 92.63 165.0  second2 102.695 165.6  second2_n 104.21 166.2
} {
    hw metal3 $rail($net) $x1 $x2
}
# node jogs and levels
foreach {y x1 x2} {
    49.2 8.6 38.3  48.5 13.4 43.1  49.2 64.0 150.1  48.5 68.8 154.9  47.8 92.7 128.6  47.1 97.5 126.2
    98.6 14.0 18.0  99.3 22.0 28.0  98.6 97.055 103.5  99.3 101.56 106.115
    14.4 79.85 149.33  15.1 91.43 137.75  28.0 83.85 153.33  28.7 95.43 141.75
} {
    hw metal3 $y $x1 $x2
}

# Metal4 lines: x, from, to, cuts down to Metal3, cuts up to a plate.
# Node lines start at landings. Those at x 3.4 to 7.4 take cmref, the
# signals and vss between rows 1 and 2, the vss line keeping the gate
# rails of row 2 clear of mp, mn, ap and an.
foreach {x y1 y2 down up} {
    8.6 94.21 49.2 {51.4 49.2} 49.2
    38.3 94.21 49.2 49.2 49.2
    13.4 46.46 88.2 {48.5 51.4} 88.2
    43.1 46.46 88.2 48.5 88.2
    21.0 94.21 49.9 51.4 49.9
    24.4 46.46 88.2 51.4 88.2
    27.6 63.31 51.4 51.4 {}
    30.8 68.2 51.4 51.4 68.2
    64.0 95.93 49.2 {51.4 49.2} 49.2
    150.1 95.93 49.2 49.2 49.2
    68.8 37.33 88.2 {48.5 51.4} 88.2
    154.9 37.33 88.2 48.5 88.2
    92.7 95.93 47.8 {51.4 47.8} {}
    128.6 47.8 43.2 47.8 43.2
    126.2 37.33 47.1 47.1 {}
    97.5 47.1 88.2 {47.1 51.4} 88.2
    118.0 95.93 51.4 51.4 {}
    121.4 88.2 51.4 51.4 88.2
    95.1 74.9 64.2 74.9 64.2
    18.0 164.79 98.6 98.6 123.2
    28.0 95.01 143.2 99.3 143.2
    100.5 96.73 98.6 98.6 {}
    104.56 96.73 99.3 99.3 {}
    103.5 98.6 98.6 98.6 98.6
    101.56 99.3 99.3 99.3 99.3
    30.0 36.53 3.5 3.5 {}
    41.86 36.53 3.5 3.5 {}
    79.85 11.88 14.4 14.4 {}
    103.01 14.4 3.5 {14.4 3.5} {}
    126.17 11.88 14.4 14.4 {}
    149.33 11.88 14.4 14.4 {}
    91.43 15.1 3.5 {15.1 3.5} {}
    137.75 11.88 15.1 15.1 {}
    114.59 11.88 3.5 3.5 {}
    83.85 25.46 28 28 {}
    107.01 28 3.5 {28 3.5} {}
    130.17 25.46 28 28 {}
    153.33 25.46 28 28 {}
    95.43 28.7 3.5 {28.7 3.5} {}
    141.75 25.46 28.7 28.7 {}
    118.59 25.46 3.5 3.5 {}
    12.0 1.3 3 1.3 3
    59.86 0.6 3 0.6 3
    85.0 1.3 20 1.3 20
    87.0 0.6 5 0.6 5
    3.4 55 102.8 {55 102.8} {}
    4.2 52.2 100 {52.2 100} {}
    5.0 52.9 100.7 {52.9 100.7} {}
    5.8 53.6 101.4 {53.6 101.4} {}
    6.6 54.3 102.1 {54.3 102.1} {}
    7.4 12.4 116.5 {12.4 74.9 116.5} {}
    1.65 74.9 74.9 74.9 74.9
    50.1 74.9 74.9 74.9 74.9
    168.4 74.9 74.9 74.9 74.9
    11.0 74.9 74.9 74.9 74.9
    40.7 74.9 74.9 74.9 74.9
    74.11 12.4 12.4 12.4 12.4
    159.07 12.4 12.4 12.4 12.4
} {
    if {$y1 == $y2} {set y1 [expr {$y1 - 0.2}]; set y2 [expr {$y2 + 0.2}]}
    vw metal4 $x $y1 $y2
    foreach y $down {cut 3 $x $y}
    foreach y $up {cut 4 $x $y}
}

# ------------------------------------------------------------------
# mode decode under C3's second half
# A slot is a thick-oxide NMOS under a PMOS, gates joined between them.
# Inputs reach the gates on Metal2 from Metal3 lanes below the slots (or
# above, for an inverter after a NAND), outputs leave up to lanes above.

set xd 108.0
set yd 122.2
set yn [expr {$yd + 7.0}]
set yp [expr {$yd + 9.0}]
set ygate [expr {$yd + 8.0}]
set yvn [expr {$yn - 0.35}]
set yvp [expr {$yp + 0.35}]
set yptap [expr {$yd + 4.7}]
set yntap [expr {$yd + 12.3}]
foreach net {order second third t0 t1 t2} j {0 1 2 3 4 5} {set lane_in($net) [expr {$yd + 0.7 * $j}]}
foreach net {second third third0_n third0 second0_n second0 third1_n third1 second1_n second1 third2_n third2 second2_n second2} \
        i {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    set lane_out($net) [expr {$yd + 13.6 + 0.7 * $i}]
}

proc slot {xs wn wp} {
    global yn yp
    fet sg13_hv_nmos $xs [expr {$yn - $wn}] $wn 0.45 1 top
    fet sg13_hv_pmos $xs $yp $wp 0.4 1 bottom
    rect metal1 [expr {$xs - 0.215}] [expr {$yn + 0.14}] [expr {$xs + 0.215}] [expr {$yp - 0.14}]
}

# strip of the slot's NMOS (n) or PMOS (p) on side -1 or 1 to its tie row
proc to_tie {xs kind side w} {
    global yn yp yptap yntap
    if {$kind eq "n"} {
        set x [expr {$xs + $side * 0.415}]
        rect metal1 [expr {$x - 0.13}] [expr {$yptap + 0.1}] [expr {$x + 0.13}] [expr {$yn - $w + 0.1}]
    } else {
        set x [expr {$xs + $side * 0.39}]
        rect metal1 [expr {$x - 0.13}] [expr {$yp + $w - 0.1}] [expr {$x + 0.13}] [expr {$yntap - 0.1}]
    }
}

# strip of the slot cut up to Metal2
proc strip_cut {xs kind side} {
    global yvn yvp
    if {$kind eq "n"} {
        set x [expr {$xs + $side * 0.415}]
        set y $yvn
    } else {
        set x [expr {$xs + $side * 0.39}]
        set y $yvp
    }
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    cut 1 [expr {$xs + $side * 0.41}] $y
}

proc inverter {xs wn wp in out} {
    global ygate yvn
    slot $xs $wn $wp
    to_tie $xs n -1 $wn
    to_tie $xs p -1 $wp
    strip_cut $xs n 1
    strip_cut $xs p 1
    riser [expr {$xs + 0.41}] $yvn $out
    riser [expr {$xs - 0.06}] $ygate $in
}

# NAND of mode m and bit t over two slots, then its inverter
proc gate {xs m t nand out} {
    global ygate yvn yvp yn
    set xb [expr {$xs + 2.6}]
    slot $xs 0.6 0.3
    slot $xb 0.6 0.3
    strip_cut $xs n -1
    strip_cut $xs p -1
    riser [expr {$xs - 0.41}] $yvn $nand
    to_tie $xs p 1 0.3
    riser [expr {$xs + 0.06}] $ygate $m
    rect metal1 [expr {$xs + 0.285}] [expr {$yn - 1.05}] [expr {$xs + 0.545}] [expr {$yn - 0.1}]
    rect metal1 [expr {$xs + 0.285}] [expr {$yn - 1.05}] [expr {$xb - 0.285}] [expr {$yn - 0.75}]
    rect metal1 [expr {$xb - 0.545}] [expr {$yn - 1.05}] [expr {$xb - 0.285}] [expr {$yn - 0.1}]
    to_tie $xb n 1 0.6
    to_tie $xb p -1 0.3
    strip_cut $xb p 1
    riser [expr {$xb + 0.41}] $yvp $nand
    riser [expr {$xb - 0.06}] $ygate $t
    inverter [expr {$xs + 5.2}] 0.3 0.3 $nand $out
}

inverter $xd 1 2 $lane_in(order) $lane_out(second)
inverter [expr {$xd + 2.6}] 1 2 $lane_in(second) $lane_out(third)
set column 2
foreach k {0 1 2} {
    foreach mode {third second} {
        gate [expr {$xd + 2.6 * $column}] $lane_in($mode) $lane_in(t$k) $lane_out($mode${k}_n) $lane_out($mode$k)
        incr column 3
    }
}

# second and third back to the input lanes
foreach net {second third} x [list [expr {$xd - 1.6}] [expr {$xd - 2.4}]] {
    rect metal2 [expr {$x - 0.1}] [expr {$lane_in($net) - 0.15}] [expr {$x + 0.1}] [expr {$lane_out($net) + 0.15}]
    cut 2 $x $lane_in($net)
    cut 2 $x $lane_out($net)
}

# ties, wells and lanes
set xend [expr {$xd + 2.6 * 19 + 1.3}]
ptap [expr {$xd - 1.3}] [expr {$yptap - 0.5}] $xend [expr {$yptap + 0.5}]
ntap [expr {$xd - 1.3}] [expr {$yntap - 0.5}] $xend [expr {$yntap + 0.5}]
rect nwell [expr {$xd - 1.8}] [expr {$yp - 0.62}] [expr {$xend + 0.5}] [expr {$yntap + 0.9}]
for {set i 0} {$i < 19} {incr i 2} {
    stack [expr {$xd + 2.6 * $i + 1.3}] $yptap 1 3
    stack [expr {$xd + 2.6 * $i + 1.3}] $yntap 1 3
}
hw metal3 $yptap [expr {$xd - 1.3}] 159.5
line 159.5 $rail(vss1) $yptap
hw metal3 $yntap [expr {$xd - 1.3}] 170.81
hw metal3 $lane_in(order) [expr {$xd - 0.06}] 170.81
hw metal3 $lane_in(second) [expr {$xd - 1.6}] [expr {$xd + 2.6 * 17 + 0.06}]
hw metal3 $lane_in(third) [expr {$xd - 2.4}] [expr {$xd + 2.6 * 14 + 0.06}]
foreach k {0 1 2} {hw metal3 $lane_in(t$k) [expr {$xd + 2.6 * (3 + 6 * $k) - 0.06}] 170.81}

# outputs down the east side to the rows' gate rails
set x 162.0
foreach net {second third second0 second0_n second1 second1_n second2 second2_n
             third0 third0_n third1 third1_n third2 third2_n} {
    switch -glob $net {
        second {set first [expr {$xd - 1.6}]; set stops [list $rail(second) $rail(second3)]}
        third {set first [expr {$xd - 2.4}]; set stops [list $rail(third) $rail(third3)]}
        default {
            regexp {(second|third)(\d)} $net -> mode k
            set column [expr {6 * $k + ($mode eq "third" ? 2 : 5)}]
            set first [expr {$xd + 2.6 * $column - 0.41}]
            set stops [list $rail($net)]
        }
    }
    hw metal3 $lane_out($net) $first $x
    vw metal4 $x $lane_out($net) [lindex $stops end]
    cut 3 $x $lane_out($net)
    foreach y $stops {cut 3 $x $y}
    set x [expr {$x + 0.6}]
}

# ------------------------------------------------------------------
# ports: signals west and south, control, cmref and supplies east
foreach {net layer x1 y1 x2 y2} [list \
    mp metal3 0 [expr {$rail(mp2) - 0.15}] 0.5 [expr {$rail(mp2) + 0.15}] \
    mn metal3 0 [expr {$rail(mn2) - 0.15}] 0.5 [expr {$rail(mn2) + 0.15}] \
    ap metal3 0 [expr {$rail(ap2) - 0.15}] 0.5 [expr {$rail(ap2) + 0.15}] \
    an metal3 0 [expr {$rail(an2) - 0.15}] 0.5 [expr {$rail(an2) + 0.15}] \
    sump metal4 34.35 0 34.65 0.5 \
    sumn metal4 37.21 0 37.51 0.5 \
    outp metal4 38.21 0 38.51 0.5 \
    outn metal4 33.35 0 33.65 0.5 \
    cmref metal3 170.31 [expr {$rail(cmref1) - 0.15}] 170.81 [expr {$rail(cmref1) + 0.15}] \
    order metal3 170.31 [expr {$lane_in(order) - 0.15}] 170.81 [expr {$lane_in(order) + 0.15}] \
    t0 metal3 170.31 [expr {$lane_in(t0) - 0.15}] 170.81 [expr {$lane_in(t0) + 0.15}] \
    t1 metal3 170.31 [expr {$lane_in(t1) - 0.15}] 170.81 [expr {$lane_in(t1) + 0.15}] \
    t2 metal3 170.31 [expr {$lane_in(t2) - 0.15}] 170.81 [expr {$lane_in(t2) + 0.15}] \
    vdd metal3 170.31 [expr {$yntap - 0.15}] 170.81 [expr {$yntap + 0.15}] \
    vss metal3 170.31 [expr {$rail(vss1) - 0.15}] 170.81 [expr {$rail(vss1) + 0.15}]] {
    port_label $net $layer $x1 $y1 $x2 $y2
}
foreach {x y} {34.5 2.0 37.36 2.7 38.36 0.6 33.5 1.3} {
    vw metal4 $x 0.15 $y
    cut 3 $x $y
}

leaf_finish $root cf_order
quit -noprompt
