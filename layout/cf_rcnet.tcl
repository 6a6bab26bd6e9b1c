# cf_rcnet: resistor strings, bw switches, fixed C1 and C2, summing-node capacitor and CM sense

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/draw.tcl
leaf_start $root cf_rcnet

# ------------------------------------------------------------------
# resistor arrays
# A segment's pads are Metal2 at pad_near to pad_far off its centre. The two
# halves alternate column by column, so a join of one half passes over a pad
# of the other: at each boundary one half joins on a raised Metal2 level just
# beyond the pads and the other on Metal3 over them, taking turns.
# String columns are 2.7 um apart, which keeps the EXTBlock of neighbouring
# segments 0.34 um apart.
set geometry(strings) {x0 30.0 pitch 2.7 y0 24.0 row_pitch 9.3 pad_near 3.54 pad_far 3.91
                       raised_near 4.12 raised_far 4.42 cuts {-0.4 0.4} bar_end 0.6}
# CM sense divider, counted from its east end
set geometry(divider) {x0 23.0 pitch -1.3 y0 79.5 row_pitch 0 pad_near 12.225 pad_far 12.595
                       raised_near 12.805 raised_far 13.105 cuts {0} bar_end 0.3}
set array strings
set last_column 48
set segment {w 2 l 6.97 bar 0 guard 0}

proc geo {key} {
    global geometry array
    return [dict get $geometry($array) $key]
}

proc column_x {column} {
    return [expr {[geo x0] + $column * [geo pitch]}]
}

proc row_y {row} {
    return [expr {[geo y0] + $row * [geo row_pitch]}]
}

# y span of a level on one side (1 top, -1 bottom) of a row
proc level {row side near far} {
    set yc [row_y $row]
    if {$side > 0} {
        return [list [expr {$yc + $near}] [expr {$yc + $far}]]
    }
    return [list [expr {$yc - $far}] [expr {$yc - $near}]]
}

proc pad_level {row side} {
    return [level $row $side [geo pad_near] [geo pad_far]]
}

proc raised_level {row side} {
    return [level $row $side [geo raised_near] [geo raised_far]]
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 cuts along a segment pad
proc pad_cuts {x y1 y2} {
    foreach dx [geo cuts] {
        cut via2 [expr {$x + $dx}] [expr {($y1 + $y2) / 2.0}]
    }
}

# Metal2 riser from a pad to the raised level
proc riser {column row side} {
    set x [column_x $column]
    lassign [pad_level $row $side] p1 p2
    lassign [raised_level $row $side] r1 r2
    rect metal2 [expr {$x - 0.15}] [expr {min($p1, $r1)}] [expr {$x + 0.15}] [expr {max($p2, $r2)}]
}

# join of two pads of one half, raised Metal2 (kind 0) or Metal3 on the pads (kind 1)
proc join_pads {c1 c2 row side kind} {
    set x1 [expr {min([column_x $c1], [column_x $c2])}]
    set x2 [expr {max([column_x $c1], [column_x $c2])}]
    if {$kind == 0} {
        riser $c1 $row $side
        riser $c2 $row $side
        lassign [raised_level $row $side] y1 y2
        rect metal2 [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] $y2
    } else {
        lassign [pad_level $row $side] y1 y2
        pad_cuts $x1 $y1 $y2
        pad_cuts $x2 $y1 $y2
        rect metal3 [expr {$x1 - [geo bar_end]}] $y1 [expr {$x2 + [geo bar_end]}] $y2
    }
}

# Metal4 landing on a join
proc join_tap {x row side kind} {
    if {$kind == 0} {
        lassign [raised_level $row $side] y1 y2
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    } else {
        lassign [pad_level $row $side] y1 y2
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    cut via3 $x $yc
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    return $yc
}

# A string end leaves its row along Metal3 to x_to, the outer column from
# its pads and the inner one from the raised level. Returns the exit's y span.
proc row_exit {column row side outer x_to} {
    set x [column_x $column]
    if {$outer} {
        lassign [pad_level $row $side] y1 y2
        pad_cuts $x $y1 $y2
    } else {
        riser $column $row $side
        lassign [raised_level $row $side] y1 y2
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    rect metal3 [expr {min($x - 0.6, $x_to)}] $y1 [expr {max($x + 0.6, $x_to)}] $y2
    return [list $y1 $y2]
}

# ------------------------------------------------------------------
# string rows, south to north
# A row lists its nodes and segment counts per half, '|' cuts the chain and
# '-' leaves spare dummy slots. A node name takes p or n (m2 becomes mp2 or
# mn2), and out takes the other half's letter, since R2 of each half ends on
# the other output. Slot s starts at the bottom when s + flip is even.
set rows {
    0 {a 12 sum | r3end 12 a}
    1 {a 24 out}
    0 {r2end 24 out}
    1 {in 10 m 13 a - 1}
    0 {in 8 m2 13 r1end - 3}
}

proc net_name {node half} {
    switch $node {
        out {return [expr {$half eq "p" ? "outn" : "outp"}]}
        m2 {return m${half}2}
    }
    return $node$half
}

proc boundary_side {boundary flip} {
    return [expr {($boundary + $flip) % 2 == 0 ? -1 : 1}]
}

# segments and joins
set x_west [expr {[column_x -1] - 1.6}]
set x_east [expr {[column_x $last_column] + 1.6}]
for {set row 0} {$row < [llength $rows] / 2} {incr row} {
    set flip [lindex $rows [expr {2 * $row}]]
    set chain [lindex $rows [expr {2 * $row + 1}]]
    set yc [row_y $row]
    place rppd $segment [column_x -1] $yc
    place rppd $segment [column_x $last_column] $yc

    set slot 0
    set joined 0
    set spares {}
    set nodes {}
    for {set i 0} {$i < [llength $chain]} {incr i} {
        set token [lindex $chain $i]
        if {$token eq "|"} {
            set joined 0
        } elseif {$token eq "-"} {
            incr i
            for {set k 0} {$k < [lindex $chain $i]} {incr k} {
                lappend spares $slot
                incr slot
            }
        } elseif {[string is integer $token]} {
            for {set k 0} {$k < $token} {incr k} {
                place rppd $segment [column_x [expr {2 * $slot}]] $yc
                place rppd $segment [column_x [expr {2 * $slot + 1}]] $yc
                if {$k > 0 || $joined} {
                    set side [boundary_side $slot $flip]
                    set kind [expr {($slot / 2) % 2}]
                    join_pads [expr {2 * $slot - 2}] [expr {2 * $slot}] $row $side $kind
                    join_pads [expr {2 * $slot - 1}] [expr {2 * $slot + 1}] $row $side [expr {1 - $kind}]
                }
                incr slot
            }
            set joined 1
        } else {
            set last [expr {$i == [llength $chain] - 1 || [lindex $chain [expr {$i + 1}]] in {| -}}]
            lappend nodes [list $token $slot $joined $last]
        }
    }
    foreach spare $spares {
        foreach column [list [expr {2 * $spare}] [expr {2 * $spare + 1}]] {
            place rppd $segment [column_x $column] $yc
        }
    }
    set row_nodes($row) $nodes
    set row_spares($row) $spares
    set row_flip($row) $flip
    set row_slots($row) $slot
}

# ------------------------------------------------------------------
# string ends and taps
# Ends at the row ends leave west or east, those at the break in the R3 row
# drop south, and the M taps rise to Metal4. The taps of mp and mn2 move
# along their Metal3 joins into the gap between the C1 plates, so that the
# lines crossing the gap do not pass under the other half's plate.
set tap_at(mp) 77.5
set tap_at(mn2) 76.8
for {set row 0} {$row < [llength $rows] / 2} {incr row} {
    set flip $row_flip($row)
    foreach node $row_nodes($row) {
        lassign $node name boundary joined last
        set side [boundary_side $boundary $flip]
        foreach half {p n} offset {0 1} {
            set net [net_name $name $half]
            if {$boundary == 0} {
                set span [row_exit $offset $row $side [expr {$offset == 0}] $x_west]
                lappend exits($net) [list west $row $side {*}$span]
            } elseif {$joined && !$last} {
                set kind [expr {(($boundary / 2) % 2 + $offset) % 2}]
                set x [expr {([column_x [expr {2 * $boundary - 2 + $offset}]] + [column_x [expr {2 * $boundary + $offset}]]) / 2.0}]
                if {[info exists tap_at($net)]} {
                    set x_join [expr {$x < $tap_at($net) ? $x + 1.35 + [geo bar_end] : $x - 1.35 - [geo bar_end]}]
                    set x $tap_at($net)
                    lassign [pad_level $row $side] y1 y2
                    rect metal3 [expr {min($x - 0.3, $x_join)}] $y1 [expr {max($x + 0.3, $x_join)}] $y2
                }
                set yc [join_tap $x $row $side $kind]
                lappend taps($net) [list $x $yc]
            } elseif {$boundary == $row_slots($row) - [llength $row_spares($row)]} {
                set column [expr {2 * $boundary - 2 + $offset}]
                set span [row_exit $column $row $side [expr {$offset == 1}] $x_east]
                lappend exits($net) [list east $row $side {*}$span]
            } else {
                set column [expr {$joined ? 2 * $boundary - 2 + $offset : 2 * $boundary + $offset}]
                lappend drops($net) [list [column_x $column] [lindex [pad_level $row $side] 0]]
            }
        }
    }
}

# dummies and spare slots to vss
set y_array_bottom [lindex [pad_level 0 -1] 0]
set y_array_top [lindex [pad_level [expr {[llength $rows] / 2 - 1}] 1] 1]
foreach column [list -1 $last_column] {
    set x [column_x $column]
    rect metal2 [expr {$x - 0.18}] $y_array_bottom [expr {$x + 0.18}] $y_array_top
}
rect metal2 [expr {[column_x -1] - 0.18}] 17.5 [expr {[column_x -1] + 0.18}] $y_array_bottom
rect metal2 [expr {[column_x $last_column] - 0.18}] $y_array_top [expr {[column_x $last_column] + 0.18}] 78.3
for {set row 0} {$row < [llength $rows] / 2} {incr row} {
    if {[llength $row_spares($row)] == 0} continue
    set x1 [expr {[column_x [expr {2 * [lindex $row_spares($row) 0]}]] - 0.93}]
    foreach side {-1 1} {
        lassign [pad_level $row $side] y1 y2
        rect metal2 $x1 $y1 [column_x $last_column] $y2
    }
}

# ------------------------------------------------------------------
# switches
# NMOS centred on x y with both gate rows joined in Metal1. Returns the x of
# its source and drain strips.
proc switch_nmos {x y nf {w 10} {l 0.25}} {
    mos sg13_lv_nmos $x $y [list w $w l $l nf $nf viagate 0]
    set step [expr {$l + 0.38}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $step}]
    }
    set x1 [expr {[lindex $strips 0] - 0.13}]
    set x2 [expr {[lindex $strips end] + 0.13}]
    rect metal1 $x1 [expr {$y + $w / 2.0 + 0.14}] $x2 [expr {$y + $w / 2.0 + 0.44}]
    rect metal1 $x1 [expr {$y - $w / 2.0 - 0.44}] $x2 [expr {$y - $w / 2.0 - 0.14}]
    return $strips
}

# Via2 from every other strip to a Metal3 bar
proc strip_cuts {strips first y1 y2} {
    for {set i $first} {$i < [llength $strips]} {incr i 2} {
        set x [lindex $strips $i]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
}

proc line_to_bar {x half y1 y2} {
    rect via2 [expr {$x - $half}] [expr {$y1 + 0.05}] [expr {$x + $half}] [expr {$y2 - 0.05}]
}

proc exit_span {net side row} {
    global exits
    foreach exit $exits($net) {
        lassign $exit where r s y1 y2
        if {$where eq $side && $r == $row} {return [list $y1 $y2]}
    }
    error "no $side exit of $net in row $row"
}

# ------------------------------------------------------------------
# west side: A buses, R2 switches and the inputs
# The A buses run in Metal2 beside the array and meet over row 3 in Metal4.
set bus(ap,west) 23.8
set bus(an,west) 24.6
set bus(ap,east) 163.2
set bus(an,east) 162.4
set link(ap) {50.7 51.3}
set link(an) {49.7 50.3}
set bus_bottom 19.3

foreach net {ap an} {
    set x $bus($net,west)
    lassign $link($net) l1 l2
    rect metal2 [expr {$x - 0.18}] $bus_bottom [expr {$x + 0.18}] $l2
    foreach row {0 1} {
        lassign [exit_span $net west $row] y1 y2
        rect metal3 [expr {$x - 0.3}] $y1 [column_x -1] $y2
        line_to_bar $x 0.1 $y1 $y2
    }
}

# bus to link
foreach net {ap an} {
    foreach side {west east} {
        lassign $link($net) l1 l2
        set x $bus($net,$side)
        set yc [expr {($l1 + $l2) / 2.0}]
        rect metal3 [expr {$x - 0.3}] $l1 [expr {$x + 0.3}] $l2
        line_to_bar $x 0.1 $l1 $l2
        cut via3 $x $yc
    }
    rect metal4 [expr {$bus($net,west) - 0.3}] $l1 [expr {$bus($net,east) + 0.3}] $l2
}

# R2 switches beside the ends of R2B
set y_mr2 37.95
set mr2(p) [switch_nmos 21.2 $y_mr2 3]
set mr2(n) [switch_nmos 17.8 $y_mr2 3]
lassign [exit_span ap west 1] y1 y2
rect metal3 20.0 $y1 [column_x -1] $y2
strip_cuts $mr2(p) 0 $y1 $y2
lassign [exit_span r2endp west 2] y1 y2
rect metal3 20.0 $y1 [column_x -1] $y2
strip_cuts $mr2(p) 1 $y1 $y2
lassign [exit_span an west 1] y1 y2
rect metal3 16.6 $y1 [column_x -1] $y2
strip_cuts $mr2(n) 0 $y1 $y2
# r2endn leaves its track beside an at once and reaches MR2N in Metal4
# over a bar of its own, so that the n bars do not run side by side.
lassign [exit_span r2endn west 2] y1 y2
set x_hop 26.2
set y_r2endn_bar {40.35 40.65}
rect metal3 [expr {$x_hop - 0.3}] $y1 [column_x -1] $y2
stack $x_hop [expr {($y1 + $y2) / 2.0}] 3 4
lassign $y_r2endn_bar b1 b2
rect metal4 [expr {$x_hop - 0.3}] $y1 [expr {$x_hop + 0.3}] [expr {$b2 + 0.15}]
rect metal4 17.5 [expr {$b1 - 0.15}] [expr {$x_hop + 0.3}] [expr {$b2 + 0.15}]
rect metal3 16.6 $b1 19.0 $b2
cut via3 17.8 [expr {($b1 + $b2) / 2.0}]
strip_cuts $mr2(n) 1 $b1 $b2
rect metal1 16.7 [expr {$y_mr2 + 5.14}] 22.3 [expr {$y_mr2 + 5.44}]
rect metal1 13.2 [expr {$y_mr2 - 5.44}] 22.3 [expr {$y_mr2 - 5.14}]

# inputs to the west edge
set x_edge_west 0.0
set x_edge_east 178.0
lassign [exit_span inn west 3] n1 n2
lassign [exit_span inn west 4] n3 n4
rect metal2 22.4 $n1 22.7 $n4
line_to_bar 22.55 0.1 $n1 $n2
line_to_bar 22.55 0.1 $n3 $n4
rect metal3 22.0 $n1 [column_x -1] $n2
rect metal3 22.0 $n3 [column_x -1] $n4
rect metal3 $x_edge_west $n1 22.0 $n2
lassign [exit_span inp west 3] p1 p2
lassign [exit_span inp west 4] p3 p4
rect metal3 $x_edge_west $p1 [column_x -1] $p2
rect metal3 24.3 $p3 [column_x -1] $p4
rect metal4 24.6 $p1 25.2 $p4
cut via3 24.9 [expr {($p1 + $p2) / 2.0}]
cut via3 24.9 [expr {($p3 + $p4) / 2.0}]
# A vss Metal4 sheet over the input exits keeps C1A's bottom plate (an) off
# both inputs.
stack [column_x -1] 58.5 2 4
rect metal4 25.45 55.2 34.0 58.65
set in_span(inp) [list $p1 $p2]
set in_span(inn) [list $n1 $n2]
port_label inp metal3 $x_edge_west $p1 [expr {$x_edge_west + 0.5}] $p2
port_label inn metal3 $x_edge_west $n1 [expr {$x_edge_west + 0.5}] $n2

# ------------------------------------------------------------------
# CM sense divider: RCP on the odd columns, RCN on the even ones
set array divider
set sense {w 0.5 l 24.34 bar 0 guard 0}
for {set column 0} {$column < 18} {incr column} {
    place rppd $sense [column_x $column] [row_y 0]
}
for {set boundary 1} {$boundary < 8} {incr boundary} {
    set side [expr {$boundary % 2 ? 1 : -1}]
    set kind [expr {($boundary / 2) % 2}]
    join_pads [expr {2 * $boundary - 1}] [expr {2 * $boundary + 1}] 0 $side $kind
    join_pads [expr {2 * $boundary}] [expr {2 * $boundary + 2}] 0 $side [expr {1 - $kind}]
}

# inputs, and cmref down to the south band
foreach net {inp inn} column {1 2} {
    set x [column_x $column]
    lassign $in_span($net) y1 y2
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [lindex [pad_level 0 -1] 1]
    line_to_bar $x 0.1 $y1 $y2
}
lassign [pad_level 0 -1] y1 y2
rect metal2 [column_x 16] $y1 [column_x 15] $y2
set x_cmref [column_x 15]
set y_cmref {3.1 3.46}
rect metal2 [expr {$x_cmref - 0.15}] [lindex $y_cmref 0] [expr {$x_cmref + 0.15}] $y2
line_to_bar $x_cmref 0.1 {*}$y_cmref

# narrow pads grown to the minimum Metal2 area
for {set column 0} {$column < 18} {incr column} {
    set x [column_x $column]
    foreach side {-1 1} {
        lassign [level 0 $side [expr {[geo pad_near] - 0.1}] [geo pad_far]] y1 y2
        rect metal2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    }
}

# dummies to vss through the strings' west dummy column
set y_dummy_top {92.85 93.15}
foreach column {0 17} y1 {65.9 66.805} {
    set x [column_x $column]
    rect metal2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] [lindex $y_dummy_top 1]
}
rect metal2 [expr {[column_x 17] - 0.18}] [lindex $y_dummy_top 0] [expr {[column_x 0] + 0.18}] [lindex $y_dummy_top 1]
set array strings
rect metal2 [expr {[column_x -1] - 0.18}] [lindex [pad_level 4 1] 1] [expr {[column_x -1] + 0.18}] 66.3
rect metal2 22.82 65.9 [expr {[column_x -1] + 0.18}] 66.3

# ------------------------------------------------------------------
# north: M switches above the taps, R1 end switches at the east
# Metal3 bars over the switches, from the top: mp or ap, mn or an, mp2 or
# r1endp, mn2 or r1endn
set y_north 71.5
set bar_y [list [expr {$y_north + 3.5}] [expr {$y_north + 1.5}] [expr {$y_north - 1.5}] [expr {$y_north - 3.5}]]
proc bar {index x1 x2} {
    global bar_y
    set y [lindex $bar_y $index]
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    return [list [expr {$y - 0.25}] [expr {$y + 0.25}]]
}
# A tap line jogs along its row to x_line and then runs north in Metal4.
proc tap_line {net x_line y_to} {
    global taps
    lassign [lindex $taps($net) 0] x y
    rect metal4 [expr {min($x, $x_line) - 0.3}] [expr {$y - 0.15}] [expr {max($x, $x_line) + 0.3}] [expr {$y + 0.15}]
    rect metal4 [expr {$x_line - 0.3}] [expr {$y - 0.15}] [expr {$x_line + 0.3}] $y_to
    return $x_line
}

# The M switches and their bars are mirrored about the gap between the C1
# plates. mp and mp2 run north under C1A and mn and mn2 under C1B, so each
# tap line sees its own half's plate over the same length as its twin.
set x_gap 77.18
set mr1m(p) [switch_nmos [expr {$x_gap - 6.0}] $y_north 16]
set mr1m(n) [switch_nmos [expr {$x_gap + 6.0}] $y_north 16]
set x_bar_west [expr {[lindex $mr1m(p) 0] - 0.16}]
set x_bar_east [expr {[lindex $mr1m(n) end] + 0.16}]
set x_line(mp) 71.85
set x_line(mn) 85.2
set x_line(mp2) 70.5
set x_line(mn2) [expr {2 * $x_gap - $x_line(mp)}]
set y_top 93.15
foreach net {mp mn mp2 mn2} index {0 1 2 3} half {p n p n} first {0 0 1 1} {
    set x [tap_line $net $x_line($net) [expr {$index < 2 ? $y_top : [lindex $bar_y $index] + 0.25}]]
    strip_cuts $mr1m($half) $first {*}[bar $index $x_bar_west $x_bar_east]
    cut via3 $x [lindex $bar_y $index]
}
foreach net {mp mn} {
    set x $x_line($net)
    port_label $net metal4 [expr {$x - 0.3}] [expr {$y_top - 0.5}] [expr {$x + 0.3}] $y_top
}

set mr1a(p) [switch_nmos 150.0 $y_north 5]
set mr1a(n) [switch_nmos 155.5 $y_north 5]
foreach net {ap an} index {0 1} {
    set x $bus($net,east)
    rect metal2 [expr {$x - 0.18}] [lindex $link($net) 1] [expr {$x + 0.18}] [expr {[lindex $bar_y $index] + 0.25}]
}
lassign [bar 0 148.3 $x_edge_east] y1 y2
strip_cuts $mr1a(p) 0 $y1 $y2
line_to_bar $bus(ap,east) 0.1 $y1 $y2
port_label ap metal3 [expr {$x_edge_east - 0.5}] $y1 $x_edge_east $y2
lassign [bar 1 148.3 $x_edge_east] y1 y2
strip_cuts $mr1a(n) 0 $y1 $y2
line_to_bar $bus(an,east) 0.1 $y1 $y2
port_label an metal3 [expr {$x_edge_east - 0.5}] $y1 $x_edge_east $y2
foreach net {r1endp r1endn} index {2 3} half {p n} x {151.0 156.5} {
    lassign [exit_span $net east 4] y1 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    cut via3 $x $yc
    lassign [bar $index [expr {$index == 2 ? 148.3 : 153.8}] [expr {$index == 2 ? 151.7 : 157.2}]] b1 b2
    strip_cuts $mr1a($half) 1 $b1 $b2
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $b2
    cut via3 $x [lindex $bar_y $index]
}

# ------------------------------------------------------------------
# east side: A buses and the outputs
foreach net {ap an} {
    set x $bus($net,east)
    rect metal2 [expr {$x - 0.18}] $bus_bottom [expr {$x + 0.18}] [lindex $link($net) 1]
    foreach row {0 3} {
        lassign [exit_span $net east $row] y1 y2
        rect metal3 [column_x $last_column] $y1 [expr {$x + 0.3}] $y2
        line_to_bar $x 0.1 $y1 $y2
    }
}

# The outputs drop to the south edge east of CSB, clear of its plates.
# Both returns run over row 1, well away from the C1 and CS plates. outp's
# return passes under outn's drop in Metal3.
set out_line(outn) {30.7 31.3}
set out_line(outp) {35.3 35.9}
set x_out(outn) 159.9
set x_out(outp) 161.0
set x_out_end 48.5
foreach net {outn outp} {
    set x $x_out($net)
    set y_top [lindex $out_line($net) 1]
    foreach row {1 2} {
        lassign [exit_span $net east $row] y1 y2
        cut via3 $x [expr {($y1 + $y2) / 2.0}]
        set y_top [expr {max($y_top, $y2)}]
    }
    rect metal4 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] $y_top
    port_label $net metal4 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 0.5
}
lassign $out_line(outn) y1 y2
rect metal4 $x_out_end $y1 [expr {$x_out(outn) + 0.3}] $y2
lassign $out_line(outp) y1 y2
set x_bridge [expr {$x_out(outn) - 0.9}]
rect metal4 $x_out_end $y1 [expr {$x_bridge + 0.3}] $y2
rect metal3 [expr {$x_bridge - 0.3}] $y1 [expr {$x_out(outp) + 0.3}] $y2
cut via3 $x_bridge [expr {($y1 + $y2) / 2.0}]
cut via3 $x_out(outp) [expr {($y1 + $y2) / 2.0}]

# ------------------------------------------------------------------
# south: R3 switches under the break of the R3 row, summing-node switches
# The band is mirrored about the gap between the C2 plates, so each half's
# switches, bars and r3end line sit under its own plate. Both r3end pads
# lie east of the gap, so r3endp crosses west in Metal3 just below the
# pads and drops at the mirror of r3endn's drop.
set x_c2_gap 90.75
set y_mr3 11.0
set mr3(p) [switch_nmos [expr {$x_c2_gap - 5.15}] $y_mr3 6]
set mr3(n) [switch_nmos [expr {$x_c2_gap + 5.15}] $y_mr3 6]
set y_ms 14.0
set ms(p) [switch_nmos [expr {$x_c2_gap - 10.25}] $y_ms 1 2]
set ms(n) [switch_nmos [expr {$x_c2_gap + 10.25}] $y_ms 1 2]
set y_sum_bar [list [expr {$y_ms - 0.25}] [expr {$y_ms + 0.25}]]
set y_r3end_bar {7.75 8.25}
set y_cross 18.6
set y_drop 19.4

# sum drops to the south edge, bars from the MS switch to the drop
lassign $y_sum_bar b1 b2
foreach net {sump sumn} half {p n} inner {1 0} {
    lassign [lindex $drops($net) 0] x y
    rect metal2 [expr {$x - 0.15}] $y_drop [expr {$x + 0.15}] [expr {$y + 0.1}]
    stack $x $y_drop 2 4
    rect metal4 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] [expr {$y_drop + 0.15}]
    cut via3 $x [expr {($b1 + $b2) / 2.0}]
    set x_ms [lindex $ms($half) $inner]
    rect metal3 [expr {min($x - 0.3, $x_ms - 0.2)}] $b1 [expr {max($x + 0.3, $x_ms + 0.2)}] $b2
    strip_cuts $mr3($half) 0 $b1 $b2
    strip_cuts $ms($half) $inner $b1 $b2
    port_label $net metal4 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 0.5
}

# r3end drops to their bars
lassign [lindex $drops(r3endn) 0] x_r3end(r3endn)
set x_r3end(r3endp) [expr {2 * $x_c2_gap - $x_r3end(r3endn)}]
lassign $y_r3end_bar b1 b2
foreach net {r3endp r3endn} half {p n} {
    lassign [lindex $drops($net) 0] x y
    set x_to $x_r3end($net)
    rect metal2 [expr {$x - 0.15}] [expr {$y_cross - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    if {$x != $x_to} {
        stack $x $y_cross 2 3
        rect metal3 [expr {min($x, $x_to) - 0.25}] [expr {$y_cross - 0.15}] [expr {max($x, $x_to) + 0.25}] [expr {$y_cross + 0.15}]
        stack $x_to $y_cross 3 4
    } else {
        stack $x $y_cross 2 4
    }
    rect metal4 [expr {$x_to - 0.3}] $b1 [expr {$x_to + 0.3}] [expr {$y_cross + 0.15}]
    cut via3 $x_to [expr {($b1 + $b2) / 2.0}]
    rect metal3 [expr {min([lindex $mr3($half) 0] - 0.13, $x_to - 0.3)}] $b1 [expr {max([lindex $mr3($half) end] + 0.13, $x_to + 0.3)}] $b2
    strip_cuts $mr3($half) 1 $b1 $b2
}

# along the south edge: full in Metal1 under a vss Metal2 shield, then
# cmref and the ws lines in Metal3
set y_full {1.8 2.2}
set shield_full {1.55 2.45}
set y_wide {17.3 17.7}
set shield_wide {17.05 17.95}
set y_ws(p) {3.9 4.26}
set y_ws(n) {3.9 4.26}
set y_ws_far {4.6 4.96}
set x_full_west 13.4
set x_full_east 169.6
rect metal1 [expr {$x_full_west - 0.2}] [lindex $y_full 0] $x_full_east [lindex $y_full 1]
rect metal2 [expr {$x_full_west - 0.5}] [lindex $shield_full 0] [expr {$x_full_east + 0.5}] [lindex $shield_full 1]
# cmref runs under the whole of both C2 plates, so that outp and outn load it alike
set x_c2_east 132.2
rect metal3 [expr {$x_cmref - 0.15}] [lindex $y_cmref 0] $x_c2_east [lindex $y_cmref 1]

# MR3 gates, at the outer end of each switch
set x [expr {[lindex $mr3(p) 0] - 0.13}]
rect metal1 $x [lindex $y_full 0] [expr {$x + 0.4}] [expr {$y_mr3 - 5.14}]
set x [expr {[lindex $mr3(n) end] + 0.13}]
rect metal1 [expr {$x - 0.4}] [lindex $y_full 0] $x [expr {$y_mr3 - 5.14}]

# ws lines from CSA west of C2P to CSB east of C2N
# The lines swap tracks in the C2 gap. Under each plate its own half's line
# runs next to cmref and the other on the outer track, which sees more of
# the plate above.
set x_ws_west [expr {$x_c2_gap - 59.55}]
set x_ws_east [expr {$x_c2_gap + 59.55}]
set x_swap [expr {$x_c2_gap - 1.35}]
lassign $y_ws(p) y1 y2
lassign $y_ws_far y3 y4
rect metal3 $x_ws_west $y1 [expr {$x_swap - 0.45}] $y2
rect metal3 $x_ws_west $y3 [expr {$x_swap + 0.15}] $y4
rect metal3 [expr {$x_swap - 0.15}] $y1 $x_ws_east $y2
rect metal3 [expr {$x_swap - 0.15}] $y2 [expr {$x_swap + 0.15}] $y3
rect metal3 [expr {$x_swap + 0.45}] $y3 $x_ws_east $y4
rect metal2 [expr {$x_swap - 0.75}] $y1 [expr {$x_swap + 0.8}] $y4
line_to_bar [expr {$x_swap - 0.6}] 0.1 $y1 $y2
line_to_bar [expr {$x_swap + 0.6}] 0.1 $y3 $y4

# MS plates on the outer strips
foreach half {p n} outer {0 1} {
    set x [lindex $ms($half) $outer]
    lassign $y_ws($half) y1 y2
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y_ms
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    set xg [expr {([lindex $ms($half) 0] + [lindex $ms($half) 1]) / 2.0}]
    rect metal1 [expr {$xg - 0.2}] [expr {$y_ms + 1.115}] [expr {$xg + 0.2}] [lindex $y_wide 1]
}

# wide along the north of the band, its shield tied to the west one
set x_wide_west 16.8
set x_wide_east 103.8
rect metal1 $x_wide_west [lindex $y_wide 0] $x_wide_east [lindex $y_wide 1]
rect metal2 [expr {$x_full_west + 0.5}] [lindex $shield_wide 0] $x_wide_east [lindex $shield_wide 1]

# A minimum switch: source and drain pads grow outwards to the minimum
# Metal1 area, and each strip runs in Metal2 to its line.
proc small_switch {x y w l lines} {
    set strips [switch_nmos $x $y 1 $w $l]
    foreach strip $strips dx {-1 1} line $lines {
        set outer [expr {$strip + $dx * 0.45}]
        rect metal1 [expr {min($strip, $outer)}] [expr {$y - 0.105}] [expr {max($strip, $outer)}] [expr {$y + 0.105}]
        lassign $line y1 y2
        rect metal2 [expr {$strip - 0.1}] [expr {min($y1, $y)}] [expr {$strip + 0.1}] [expr {max($y2, $y)}]
        rect via2 [expr {$strip - 0.1}] [expr {$y1 + 0.05}] [expr {$strip + 0.1}] [expr {$y2 - 0.05}]
    }
    return $strips
}

# lower gate row down to full
proc full_stub {x y w} {
    global y_full
    rect metal1 [expr {$x - 0.2}] [lindex $y_full 0] [expr {$x + 0.2}] [expr {$y - $w / 2.0 - 0.14}]
}

# CS plate holds, mirrored
set x_hold 22.25
small_switch [expr {$x_c2_gap - $x_hold}] 7.5 0.3 0.13 [list $y_cmref $y_ws(p)]
small_switch [expr {$x_c2_gap + $x_hold}] 7.5 0.3 0.13 [list $y_ws(n) $y_cmref]
full_stub [expr {$x_c2_gap - $x_hold}] 7.5 0.3
full_stub [expr {$x_c2_gap + $x_hold}] 7.5 0.3

# ------------------------------------------------------------------
# bw buffer, thick oxide: full from bw, wide from full
# NMOS below and PMOS above, each gated from one side only so that the
# sources can leave on the other.
set y_nbuf 7.0
set y_pbuf 14.0
set buffer {MF 31.0 {w 1 l 0.45} {w 2 l 0.4} MW 34.5 {w 0.3 l 0.45} {w 0.3 l 0.4}}
foreach {name x nparams pparams} $buffer {
    mos sg13_hv_nmos $x $y_nbuf [concat $nparams {nf 1 viagate 0 botc 0}]
    mos sg13_hv_pmos $x $y_pbuf [concat $pparams {nf 1 viagate 0 topc 0}]
    set wn [dict get $nparams w]
    set wp [dict get $pparams w]
    set step [expr {[dict get $nparams l] + 0.38}]
    set drain($name) [expr {$x + $step / 2.0}]
    set source($name,n) [expr {$x - $step / 2.0}]
    set source($name,p) [expr {$x - ([dict get $pparams l] + 0.38) / 2.0}]
    rect metal1 [expr {$x - 0.2}] [expr {$y_nbuf + $wn / 2.0 + 0.14}] [expr {$x + 0.2}] [expr {$y_pbuf - $wp / 2.0 - 0.14}]
    rect metal2 [expr {$drain($name) - 0.1}] $y_nbuf [expr {$drain($name) + 0.1}] $y_pbuf
    rect metal2 [expr {$source($name,n) - 0.1}] 4.35 [expr {$source($name,n) + 0.1}] $y_nbuf
    rect via1 [expr {$source($name,n) - 0.1}] 4.4 [expr {$source($name,n) + 0.1}] 4.6
    rect metal2 [expr {$source($name,p) - 0.1}] $y_pbuf [expr {$source($name,p) + 0.1}] 16.0
    foreach y [list $y_nbuf $y_pbuf] s [list $source($name,n) $source($name,p)] {
        rect metal1 [expr {$s - 0.45}] [expr {$y - 0.105}] $s [expr {$y + 0.105}]
        rect metal1 $drain($name) [expr {$y - 0.105}] [expr {$drain($name) + 0.45}] [expr {$y + 0.105}]
    }
}

# buffer ties
ptap 29.2 4.0 35.6 5.0
rect metal2 29.4 [lindex $shield_full 1] 29.8 4.65
rect via1 29.5 4.4 29.7 4.6
rect nwell 27.8 12.0 36.2 16.5
ntap 28.1 12.4 29.1 15.9
rect metal2 28.5 14.0 28.9 16.0
rect via1 28.5 14.05 28.7 14.25
rect metal2 28.5 15.7 [expr {$source(MW,p) + 0.1}] 16.0

# bw
rect metal1 28.8 [expr {$y_nbuf + 1.2}] 31.2 [expr {$y_nbuf + 1.6}]
stack 29.0 [expr {$y_nbuf + 1.4}] 1 4
rect metal4 28.7 0.0 29.3 [expr {$y_nbuf + 1.55}]
port_label bw metal4 28.7 0.0 29.3 0.5

# full to the W gates and its line
rect metal2 $drain(MF) 10.35 34.55 10.65
rect via1 34.33 10.4 34.53 10.6
rect metal2 [expr {$drain(MF) - 0.1}] 3.0 [expr {$drain(MF) + 0.1}] $y_nbuf
rect via1 [expr {$drain(MF) - 0.1}] 3.0 [expr {$drain(MF) + 0.1}] 3.3
rect metal1 [expr {$drain(MF) - 0.2}] [lindex $y_full 0] [expr {$drain(MF) + 0.2}] 3.3

# wide to its line
rect metal2 [expr {$drain(MW) - 0.1}] $y_pbuf [expr {$drain(MW) + 0.1}] 16.7
rect via1 [expr {$drain(MW) - 0.1}] 16.4 [expr {$drain(MW) + 0.1}] 16.7
rect metal1 [expr {$drain(MW) - 0.2}] 16.4 [expr {$drain(MW) + 0.2}] [lindex $y_wide 1]

# vdd and vss ports
stack 33.0 15.85 2 4
rect metal4 32.7 0.0 33.3 16.0
port_label vdd metal4 32.7 0.0 33.3 0.5
stack 40.0 2.0 2 3
rect metal3 39.75 0.0 40.25 2.15
port_label vss metal3 39.75 0.0 40.25 0.5

# ------------------------------------------------------------------
# C1's 1 MHz switches under the row 0 exits, plate holds to the west
set y_mw1 20.0
set mw1(p) [switch_nmos 21.0 $y_mw1 1 2]
set mw1(n) [switch_nmos 17.5 $y_mw1 1 2]
lassign [exit_span ap west 0] y1 y2
rect metal3 20.9 $y1 $bus(ap,west) $y2
strip_cuts $mw1(p) 1 $y1 $y2
lassign [exit_span an west 0] y1 y2
rect metal3 17.4 $y1 $bus(an,west) $y2
strip_cuts $mw1(n) 1 $y1 $y2
foreach half {p n} x {21.0 17.5} {
    rect metal1 [expr {$x - 0.2}] [lindex $y_wide 0] [expr {$x + 0.2}] [expr {$y_mw1 - 1.14}]
}
set y_w1(p) {22.82 23.18}
set y_w1(n) {23.42 23.78}
set y_cmref_west {26.9 27.26}
foreach half {p n} {
    set x [lindex $mw1($half) 0]
    lassign $y_w1($half) y1 y2
    rect metal2 [expr {$x - 0.1}] $y_mw1 [expr {$x + 0.1}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}
set mkw(p) [small_switch 7.0 25.5 0.3 0.13 [list $y_cmref_west $y_w1(p)]]
set mkw(n) [small_switch 10.0 25.5 0.3 0.13 [list $y_cmref_west $y_w1(n)]]
lassign $y_w1(p) y1 y2
rect metal3 [expr {[lindex $mkw(p) 1] - 0.3}] $y1 [expr {[lindex $mw1(p) 0] + 0.3}] $y2
lassign $y_w1(n) y1 y2
rect metal3 [expr {[lindex $mkw(n) 1] - 0.3}] $y1 [expr {[lindex $mw1(n) 0] + 0.3}] $y2
lassign $y_cmref_west y1 y2
rect metal3 [expr {$x_cmref - 0.3}] $y1 [expr {[lindex $mkw(n) 0] + 0.3}] $y2
line_to_bar $x_cmref 0.1 $y1 $y2
rect metal1 6.6 [expr {25.5 - 0.59}] $x_full_west [expr {25.5 - 0.29}]

# full up the west side to MR2, under its shield
rect metal1 [expr {$x_full_west - 0.2}] [lindex $y_full 0] [expr {$x_full_west + 0.2}] [expr {$y_mr2 - 5.14}]
rect metal2 [expr {$x_full_west - 0.5}] [lindex $shield_full 0] [expr {$x_full_west + 0.5}] 38.2

# substrate ties beside MR2, between the R3 switches and by the CS holds
ptap 14.6 33.4 15.6 42.6
rect via1 15.0 37.9 15.2 38.1
rect metal2 [expr {$x_full_west + 0.5}] 37.8 15.3 38.2
proc tie {x y1 y2} {
    global shield_full
    set y [expr {($y1 + $y2) / 2.0}]
    ptap [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.2}] [lindex $shield_full 1] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
tie $x_c2_gap 6.0 16.0
tie [expr {$x_c2_gap - $x_hold - 3.75}] 5.5 10.5
tie [expr {$x_c2_gap + $x_hold + 3.75}] 5.5 10.5

# ------------------------------------------------------------------
# full along the north and down the east side, under its shield
set y_full_north {78.3 78.7}
set shield_north {78.05 80.5}
rect metal1 62.9 [lindex $y_full_north 0] [expr {$x_full_east + 0.2}] [lindex $y_full_north 1]
rect metal1 [expr {$x_full_east - 0.2}] [lindex $y_full 0] [expr {$x_full_east + 0.2}] [lindex $y_full_north 1]
rect metal2 [expr {$x_full_east - 0.5}] [lindex $shield_full 0] [expr {$x_full_east + 0.5}] [lindex $shield_north 1]
rect metal2 62.6 [lindex $shield_north 0] [expr {$x_full_east + 0.5}] [lindex $shield_north 1]
foreach strips [list $mr1m(p) $mr1m(n) $mr1a(p) $mr1a(n)] {
    set x [lindex $strips 0]
    rect metal1 [expr {$x - 0.13}] [expr {$y_north + 5.14}] [expr {$x + 0.27}] [lindex $y_full_north 0]
}
ptap 62.6 80.8 160.0 81.8
for {set x 64.0} {$x < 160.0} {set x [expr {$x + 8.0}]} {
    rect via1 [expr {$x - 0.1}] 81.2 [expr {$x + 0.1}] 81.4
}
rect metal2 62.6 80.5 160.0 81.5

# ------------------------------------------------------------------
# capacitors over the array and switches
# Each plate is placed by its centre. A top plate reaches its net through
# TopMetal1 to a landing beside the plate, a bottom plate through Via4 from
# Metal4 below. The kit's generator caps a side at 30 um unless told otherwise.
proc plate {w x y} {
    place cap_cmim [list w $w l $w wmax 75 lmax 75] $x $y
}

# landing at x y for the top plate whose Metal5 edge is at edge
proc top_plate {x y edge} {
    stack $x $y 4 5
    landing $x $y
    if {$edge < $x} {
        rect metal6 [expr {$edge - 1.0}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    } else {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$edge + 1.0}] [expr {$y + 0.82}]
    }
}

# C1, antiparallel halves over the strings
# The plates sit 0.5 um higher than centred, which widens the gap between
# their edges and the C2 plates below.
set c1 49.16
set c1_length 45.80
foreach x {50.18 104.18} {
    place cap_cmim [list w $c1 l $c1_length wmax 75 lmax 75] $x 67.48
}
rect via4 30.0 [expr {[lindex $link(an) 0] + 0.1}] 70.0 [expr {[lindex $link(an) 1] - 0.1}]
rect via4 84.0 [expr {[lindex $link(ap) 0] + 0.1}] 124.0 [expr {[lindex $link(ap) 1] - 0.1}]
top_plate 77.2 51.0 75.36
top_plate 130.0 50.0 129.36

# C2, mirrored about the summing lines
set c2 38.57
plate $c2 68.865 20.885
plate $c2 112.635 20.885
rect via4 52.0 [expr {[lindex $out_line(outn) 0] + 0.1}] 86.0 [expr {[lindex $out_line(outn) 1] - 0.1}]
rect via4 95.0 [expr {[lindex $out_line(outp) 0] + 0.1}] 130.0 [expr {[lindex $out_line(outp) 1] - 0.1}]
top_plate 89.4 12.0 88.75
top_plate 92.1 15.5 92.75

# CS, mirrored about the C2 gap: CSA west of C2P and CSB east of C2N, so
# each C2 plate has one CS plate beside it
set cs 20.0
set x_cs(p) [expr {$x_c2_gap - 54.25}]
set x_cs(n) [expr {$x_c2_gap + 54.25}]
foreach half {p n} dx {-5.0 5.0} {
    set x $x_cs($half)
    plate $cs $x 11.6
    set y [expr {([lindex $y_ws($half) 0] + [lindex $y_ws($half) 1]) / 2.0}]
    stack $x $y 3 4
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 22.85
    stack $x 22.85 4 5
    landing $x 22.85
    rect metal6 [expr {$x - 0.82}] 21.2 [expr {$x + 0.82}] 23.67
    stack [expr {$x + $dx}] [expr {([lindex $y_ws_far 0] + [lindex $y_ws_far 1]) / 2.0}] 3 5
}

# C1's 1 MHz part, C1WA above C1WB
set cw 12.03
plate $cw 7.115 23.615
plate $cw 7.115 9.615
stack 11.5 [expr {([lindex $y_w1(n) 0] + [lindex $y_w1(n) 1]) / 2.0}] 3 5
stack 12.5 23.0 3 4
rect metal4 12.2 15.0 12.8 23.0
stack 12.5 15.0 4 5
stack 14.5 23.0 3 4
top_plate 14.5 23.0 13.73
stack 16.0 [expr {([lindex $y_w1(n) 0] + [lindex $y_w1(n) 1]) / 2.0}] 3 4
rect metal4 15.7 9.0 16.3 23.6
top_plate 16.0 9.0 13.73

# cmref port
lassign $y_cmref_west y1 y2
rect metal3 $x_edge_west $y1 $x_cmref $y2
port_label cmref metal3 $x_edge_west $y1 [expr {$x_edge_west + 0.5}] $y2

leaf_finish $root cf_rcnet
quit -noprompt
