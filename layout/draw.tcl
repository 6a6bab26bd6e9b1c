# Drawing helpers of the layout scripts, all sizes in um

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Each generator cell is made once through magic::gencell and then placed by its origin.
proc generated {type params} {
    global made
    set key "$type $params"
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type fresh {*}$params
        set made($key) [instance list celldef fresh]
        select cell fresh
        delete
    }
    return $made($key)
}

proc place {type params x y} {
    getcell [generated $type $params] child 0 0 parent $x $y
}

# A one-sided gate contact moves the generator's origin off the channel by 0.095 um.
# The offset is undone here, so x y is always the middle of the channel.
proc mos {type x y params} {
    set shift 0
    if {[dict exists $params botc] && ![dict get $params botc]} {set shift 0.095}
    if {[dict exists $params topc] && ![dict get $params topc]} {set shift -0.095}
    place $type $params $x [expr {$y + $shift}]
}

# TopMetal1 landing for a capacitor top plate, from a Metal5 pad at x y
proc landing {x y} {
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2 - 0.2}] [expr {$x2 - 0.3}] [expr {($y1 + $y2) / 2 + 0.2}]
    rect metal1 [expr {$x1 + 0.25}] [expr {($y1 + $y2) / 2 - 0.2}] [expr {$x2 - 0.25}] [expr {($y1 + $y2) / 2 + 0.2}]
}

proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.3}] [expr {($y1 + $y2) / 2 - 0.2}] [expr {$x2 - 0.3}] [expr {($y1 + $y2) / 2 + 0.2}]
    rect metal1 [expr {$x1 + 0.25}] [expr {($y1 + $y2) / 2 - 0.2}] [expr {$x2 - 0.25}] [expr {($y1 + $y2) / 2 + 0.2}]
}

# Magic writes rppd without EXTBlock (111/0), which LVS needs to see a resistor.
# It is added to the GDS here over each resistor's pSD.
proc add_extblock {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python - $gds << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, block = layout.layer(14, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(block).insert(cell.shapes(psd))
layout.write(sys.argv[1])
}
}

proc metal_box {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Dummy MIM strips on vss around an array whose unit Metal5 fills 0 0 to
# width height. The side strips tie their top plate into the gap, where the
# outer units' TopMetal1 is trimmed back, and the top and bottom strips stop
# short of the corners to tie theirs past the west end.
proc dummy_ring {width height gap_x gap_y strip} {
    set x0 [expr {-$gap_x - $strip}]
    set y0 [expr {-$gap_y - $strip}]
    set x1 [expr {$width - $x0}]
    set y1 [expr {$height - $y0}]
    set edge_x [expr {0.6 - $gap_x}]
    set edge_y [expr {0.6 - $gap_y}]

    # bottom plates, one Metal5 ring
    rect metal5 $x0 $y0 $x1 [expr {$edge_y + 0.6}]
    rect metal5 $x0 [expr {$height - $edge_y - 0.6}] $x1 $y1
    rect metal5 $x0 $y0 [expr {$edge_x + 0.6}] $y1
    rect metal5 [expr {$width - $edge_x - 0.6}] $y0 $x1 $y1

    # The generator clamps w and l to 30 um, so each strip raises its own limit.
    set length [expr {$height - 1.2}]
    set ym [expr {$height / 2.0}]
    set sides [list [expr {$edge_x - $strip / 2.0}] $edge_x 1 \
                   [expr {$width - $edge_x + $strip / 2.0}] [expr {$width - $edge_x}] -1]
    foreach {xc x_edge toward} $sides {
        place cap_cmim [list w $strip l $length lmax [expr {ceil($length)}]] $xc $ym
        set vx [expr {$x_edge + $toward * 0.4}]
        set reach [expr {$x_edge + $toward * 0.71}]
        rect metal5 [expr {min($x_edge, $reach)}] [expr {$ym - 0.31}] [expr {max($x_edge, $reach)}] [expr {$ym + 0.31}]
        metal_box via5 $vx $ym 0.31 0.31
        set reach [expr {$x_edge + $toward * 1.03}]
        rect metal6 [expr {min($xc, $reach)}] [expr {$ym - 0.82}] [expr {max($xc, $reach)}] [expr {$ym + 0.82}]
    }

    set length [expr {$x1 - $x0 - 2.06}]
    set x_end [expr {$x0 + 1.03}]
    foreach yc [list [expr {$edge_y - $strip / 2.0}] [expr {$height - $edge_y + $strip / 2.0}]] {
        place cap_cmim [list w $length l $strip wmax [expr {ceil($length)}]] [expr {$width / 2.0}] $yc
        metal_box via5 [expr {$x_end - 0.4}] $yc 0.31 0.31
        rect metal6 $x0 [expr {$yc - 0.82}] [expr {$x_end + 1.0}] [expr {$yc + 0.82}]
    }
}

# A leaf draws in a folder of its own, so scripts can run side by side.
# Old views are removed first, because Magic would load a saved cell
# instead of starting it empty.
proc leaf_start {root name} {
    file mkdir $root/build/layout/$name
    cd $root/build/layout/$name
    file delete {*}[glob -nocomplain *.mag]
    snap internal
    units microns
    cellname rename (UNNAMED) $name
    load $name
    select top cell
}

proc leaf_finish {root name} {
    writeall force
    gds write $root/build/layout/$name.gds
    add_extblock $root/build/layout/$name.gds
}
