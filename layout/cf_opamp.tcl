# cf_opamp: op-amp core, bias cell beside it, and the top cell that joins them

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $root/build/layout
cd $root/build/layout

# Old views are removed first, because Magic would load a saved cell
# instead of starting it empty.
file delete {*}[glob -nocomplain *.mag]
snap internal
units microns

source $root/layout/draw.tcl

# one row of a matched pair, units in the order given (A or B), drains to
# the bar above for A and below for B, sources on the strips between
proc matched_row {type params x0 yc pitch order near far dx} {
    set count [string length $order]
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$x0 + ($k - ($count - 1) / 2.0) * $pitch}]
        if {[string index $order $k] eq "A"} {
            mos $type $cx $yc [concat $params {botc 0}]
            strip_cut $cx [expr {$yc + $near}] [expr {$yc + $far}]
        } else {
            mos $type $cx $yc [concat $params {topc 0}]
            strip_cut $cx [expr {$yc - $far}] [expr {$yc - $near}]
        }
        strip_cut [expr {$cx - $dx}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        strip_cut [expr {$cx + $dx}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
    }
}

# Cuts of a multi-finger switch: even strips to the bars above and below,
# odd strips to the bar on the channel line. The fingers sit 0.51 um apart.
proc switch_cuts {xc yc count outer_near outer_far inner} {
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$xc + ($i - $count / 2.0) * 0.51}]
        if {$i % 2 == 0} {
            strip_cut $x [expr {$yc + $outer_near}] [expr {$yc + $outer_far}]
            strip_cut $x [expr {$yc - $outer_far}] [expr {$yc - $outer_near}]
        } else {
            strip_cut $x [expr {$yc - $inner}] [expr {$yc + $inner}]
        }
    }
}

# cut from a source or drain strip (Metal2) to a Metal3 bar
proc strip_cut {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Metal3 run from x to the spine line of net, with its cut
proc to_spine {net x y1 y2} {
    global spine_x
    lassign $spine_x($net) x1 x2
    rect metal3 $x1 $y1 $x $y2
    rect via3 $x1 $y1 $x2 $y2
}

# cut from a Metal3 bar to a vertical Metal4 line
proc line_cut {x1 x2 y1 y2} {
    rect via3 $x1 $y1 $x2 $y2
}

# gate contacts joined in Metal1, above (side 1) or below (side -1) the diffusion edge
proc gate_bar {x1 x2 edge side} {
    if {$side > 0} {
        rect metal1 $x1 [expr {$edge + 0.115}] $x2 [expr {$edge + 0.415}]
    } else {
        rect metal1 $x1 [expr {$edge - 0.415}] $x2 [expr {$edge - 0.115}]
    }
}

# dummy gate to its outer strip, over the top of the channel
proc dummy_tie {strip gate ytop} {
    rect metal1 [expr {$strip - 0.15}] [expr {$ytop - 0.1}] [expr {$strip + 0.15}] [expr {$ytop + 0.415}]
    rect metal1 [expr {min($strip, $gate) - 0.15}] [expr {$ytop + 0.115}] [expr {max($strip, $gate) + 0.15}] [expr {$ytop + 0.415}]
}

# ------------------------------------------------------------------
# cf_opamp_core
# ------------------------------------------------------------------
cellname rename (UNNAMED) cf_opamp_core
load cf_opamp_core
select top cell

# Everything is placed about the pair's axis at x = 62. The supply and bias
# lines come in at the left edge and run up a spine of vertical Metal4.
set x0 62.0
set top 157.0
set right 101.0
# row centres, bottom to top
set y_pmos_out 38.2
set y_nmos_out 53.0
set y_load1 68.3
set y_load2 80.3
set y_tail 148.5

set spine {vss {1 5 4.0 4} vdd {6 10 10.0 4} vddh {11 15 16.0 4} pbias {16 17 20.5 1}
           pgate2 {18 19 23.0 1} enb {20 21 25.5 1} en {22 23 28.0 1}}
dict for {net line} $spine {
    lassign $line x1 x2 yc width
    set y1 [expr {$yc - $width / 2.0}]
    set y2 [expr {$yc + $width / 2.0}]
    rect metal4 $x1 0 $x2 $top
    rect metal3 0 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
    port_label $net metal3 0 $y1 0.5 $y2
    set spine_x($net) [list $x1 $x2]
}

# ------------------------------------------------------------------
# tail source (vdd well), feeding the pair through four Metal4 lines
set tail_lines [list [expr {$x0 - 22}] [expr {$x0 - 8}] [expr {$x0 + 8}] [expr {$x0 + 22}]]
rect nwell [expr {$x0 - 35.2}] 142.5 [expr {$x0 + 35.2}] 156.5
ntap [expr {$x0 - 34.8}] 155.1 [expr {$x0 + 34.8}] 156.1
stack [expr {$x0 - 34.5}] 155.6 1 3
to_spine vdd [expr {$x0 - 34.5}] 155.45 155.75
mos sg13_lv_pmos $x0 $y_tail {w 10 l 1 nf 50 viagate 0}
for {set i 0} {$i <= 50} {incr i} {
    set x [expr {$x0 + ($i - 25) * 1.38}]
    if {$i % 2 == 0} {
        strip_cut $x [expr {$y_tail - 3.5}] [expr {$y_tail - 1.5}]
    } else {
        strip_cut $x [expr {$y_tail + 1.5}] [expr {$y_tail + 3.5}]
    }
}
rect metal3 [expr {$x0 - 34.6}] [expr {$y_tail - 3.5}] [expr {$x0 + 34.6}] [expr {$y_tail - 1.5}]
to_spine vddh [expr {$x0 + 34.6}] [expr {$y_tail + 1.5}] [expr {$y_tail + 3.5}]
gate_bar [expr {$x0 - 35.85}] [expr {$x0 + 34.6}] [expr {$y_tail + 5.0}] 1
gate_bar [expr {$x0 - 34.6}] [expr {$x0 + 34.6}] [expr {$y_tail - 5.0}] -1
stack [expr {$x0 - 35.6}] [expr {$y_tail + 5.265}] 1 3
to_spine pbias [expr {$x0 - 35.6}] [expr {$y_tail + 5.115}] [expr {$y_tail + 5.415}]
foreach x $tail_lines {
    rect metal4 [expr {$x - 0.5}] 89.65 [expr {$x + 0.5}] [expr {$y_tail - 1.5}]
    line_cut [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y_tail - 3.5}] [expr {$y_tail - 1.5}]
}

# ------------------------------------------------------------------
# input pair in its own well on tail, four rows in common centroid
# A units (MINP) have their gate contacts above the channel and B units (MINN)
# below, so each row has one gate bar per input.
set pair_rows {96.5 ABBAABBAABBAABBA 108.1 BAABBAABBAABBAAB 121.5 BAABBAABBAABBAAB 133.1 ABBAABBAABBAABBA}
rect nwell [expr {$x0 - 34.5}] 88.9 [expr {$x0 + 34.5}] 140.7
foreach yt {89.8 114.8 139.8} {
    ntap [expr {$x0 - 34.0}] [expr {$yt - 0.5}] [expr {$x0 + 34.0}] [expr {$yt + 0.5}]
    foreach x $tail_lines {stack $x $yt 1 4}
}
foreach {yc order} $pair_rows {
    matched_row sg13_lv_pmos {w 10 l 1.25 nf 2 viagate 0} $x0 $yc 4.0 $order 2.4 3.6 1.63
    foreach side {-1 1} {
        set cx [expr {$x0 + $side * 33.185}]
        mos sg13_lv_pmos $cx $yc {w 10 l 1.25 nf 1 viagate 0 botc 0}
        strip_cut [expr {$cx - 0.815}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        strip_cut [expr {$cx + 0.815}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        dummy_tie [expr {$cx + $side * 0.815}] $cx [expr {$yc + 5.0}]
    }
    gate_bar [expr {$x0 - 31.42}] [expr {$x0 + 31.42}] [expr {$yc + 5.0}] 1
    gate_bar [expr {$x0 - 31.42}] [expr {$x0 + 31.42}] [expr {$yc - 5.0}] -1
    stack [expr {$x0 - 25.185}] [expr {$yc + 5.265}] 1 4
    stack [expr {$x0 + 25.185}] [expr {$yc - 5.265}] 1 4
    rect metal3 [expr {$x0 - 31.73}] [expr {$yc + 2.4}] [expr {$x0 + 31.73}] [expr {$yc + 3.6}]
    rect metal3 [expr {$x0 - 34.1}] [expr {$yc - 0.6}] [expr {$x0 + 34.1}] [expr {$yc + 0.6}]
    rect metal3 [expr {$x0 - 31.73}] [expr {$yc - 3.6}] [expr {$x0 + 31.73}] [expr {$yc - 2.4}]
    foreach x $tail_lines {line_cut [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]}
    line_cut [expr {$x0 - 15.44}] [expr {$x0 - 14.44}] [expr {$yc + 2.4}] [expr {$yc + 3.6}]
    line_cut [expr {$x0 + 14.44}] [expr {$x0 + 15.44}] [expr {$yc - 3.6}] [expr {$yc - 2.4}]
}

# input lines down to the reset switch and the ports
rect metal4 [expr {$x0 - 25.685}] 88.05 [expr {$x0 - 24.685}] 138.515
rect metal4 [expr {$x0 + 24.685}] 88.65 [expr {$x0 + 25.685}] 128.1
rect metal3 [expr {$x0 - 25.685}] 88.05 $right 88.35
rect metal3 [expr {$x0 + 24.685}] 88.65 $right 88.95
line_cut [expr {$x0 - 25.685}] [expr {$x0 - 24.685}] 88.05 88.35
line_cut [expr {$x0 + 24.685}] [expr {$x0 + 25.685}] 88.65 88.95
port_label inp metal3 [expr {$right - 0.5}] 88.05 $right 88.35
port_label inn metal3 [expr {$right - 0.5}] 88.65 $right 88.95

# input reset switch beside the pair, just outside its well
# The cmrst line comes up in Metal4 from the output reset switch.
set xreset [expr {$x0 + 37.0}]
mos sg13_lv_nmos $xreset 96.5 {w 10 l 0.13 nf 1 viagate 0 topc 0}
rect metal2 [expr {$xreset - 0.355}] 88.05 [expr {$xreset - 0.155}] 96.5
rect metal2 [expr {$xreset + 0.155}] 88.65 [expr {$xreset + 0.355}] 96.5
strip_cut [expr {$xreset - 0.255}] 88.05 88.35
strip_cut [expr {$xreset + 0.255}] 88.65 88.95
rect metal1 [expr {$xreset - 0.215}] 87.45 [expr {$xreset + 0.215}] 91.385
stack $xreset 87.6 1 3
rect metal4 [expr {$x0 + 26.5}] [expr {$y_nmos_out + 5.115}] [expr {$x0 + 27.0}] 87.75
rect metal3 [expr {$x0 + 26.5}] 87.45 $right 87.75
line_cut [expr {$x0 + 26.5}] [expr {$x0 + 27.0}] 87.45 87.75
port_label cmrst metal3 [expr {$right - 0.5}] 87.45 $right 87.75

# ------------------------------------------------------------------
# first-stage loads and cross-coupled pair, two rows in common centroid
ptap 25.5 60.6 [expr {$x0 + 31.0}] 61.6
stack 26.0 61.1 1 3
to_spine vss 26.0 60.95 61.25
ptap 25.5 86.9 [expr {$x0 + 31.0}] 87.9
stack 26.0 87.4 1 3
to_spine vss 26.0 87.25 87.55

# per row: y, unit order, net of the bar above, net of the bar below
set load_rows [list $y_load1 PNNP o1p o1n $y_load2 NPPN o1n o1p]
foreach {yc order above below} $load_rows {
    set ybar($above) [list [expr {$yc + 2.4}] [expr {$yc + 3.6}]]
    set ybar($below) [list [expr {$yc - 3.6}] [expr {$yc - 2.4}]]
    for {set k 0} {$k < 4} {incr k} {
        set cx [expr {$x0 + ($k - 1.5) * 9.5}]
        mos sg13_lv_nmos $cx $yc {w 10 l 4 nf 2 viagate 0}
        strip_cut [expr {$cx - 4.38}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        strip_cut [expr {$cx + 4.38}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        set net [expr {[string index $order $k] eq "P" ? "o1p" : "o1n"}]
        strip_cut $cx {*}$ybar($net)
    }
    # cross-coupled units: drain on the outer strip, gate to the other side
    foreach side {-1 1} {
        set cx [expr {$x0 + $side * 21.56}]
        set drain [expr {$cx + $side * 2.19}]
        set source [expr {$cx - $side * 2.19}]
        set own [expr {($side < 0) == ([string index $order 0] eq "P") ? "o1p" : "o1n"}]
        set other [expr {$own eq "o1p" ? "o1n" : "o1p"}]
        set up [expr {$other eq $above}]
        if {$up} {
            mos sg13_lv_nmos $cx $yc {w 1.2 l 4 nf 1 viagate 0 botc 0}
            rect metal1 [expr {$cx - 0.15}] [expr {$yc + 0.715}] [expr {$cx + 0.15}] [expr {$yc + 2.25}]
            stack $cx [expr {$yc + 2.1}] 1 3
            rect metal3 [expr {$cx - 0.25}] [expr {$yc + 2.1}] [expr {$cx + 0.25}] [expr {$yc + 2.5}]
            rect metal2 [expr {$drain - 0.1}] [expr {$yc - 3.6}] [expr {$drain + 0.1}] [expr {$yc - 0.4}]
        } else {
            mos sg13_lv_nmos $cx $yc {w 1.2 l 4 nf 1 viagate 0 topc 0}
            rect metal1 [expr {$cx - 0.15}] [expr {$yc - 2.25}] [expr {$cx + 0.15}] [expr {$yc - 0.715}]
            stack $cx [expr {$yc - 2.1}] 1 3
            rect metal3 [expr {$cx - 0.25}] [expr {$yc - 2.5}] [expr {$cx + 0.25}] [expr {$yc - 2.1}]
            rect metal2 [expr {$drain - 0.1}] [expr {$yc + 0.4}] [expr {$drain + 0.1}] [expr {$yc + 3.6}]
        }
        strip_cut $drain {*}$ybar($own)
        strip_cut $source [expr {$yc - 0.5}] [expr {$yc + 0.5}]
    }
    foreach side {-1 1} {
        set cx [expr {$x0 + $side * 26.68}]
        mos sg13_lv_nmos $cx $yc {w 10 l 4 nf 1 viagate 0}
        strip_cut [expr {$cx - 2.19}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        strip_cut [expr {$cx + 2.19}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
        dummy_tie [expr {$cx + $side * 2.19}] $cx [expr {$yc + 5.0}]
    }
    rect metal3 [expr {$x0 - 23.85}] [expr {$yc + 2.4}] [expr {$x0 + 23.85}] [expr {$yc + 3.6}]
    rect metal3 [expr {$x0 - 23.85}] [expr {$yc - 3.6}] [expr {$x0 + 23.85}] [expr {$yc - 2.4}]
    to_spine vss [expr {$x0 + 30.4}] [expr {$yc - 0.6}] [expr {$yc + 0.6}]
}

# the load gates of both rows meet in one Metal1 plate between them
rect metal1 [expr {$x0 - 18.46}] [expr {$y_load1 + 5.115}] [expr {$x0 + 18.46}] [expr {$y_load2 - 5.115}]
stack [expr {$x0 + 17.8}] [expr {$y_load1 + 6.6}] 1 3
rect metal3 [expr {$x0 - 30.4}] [expr {$y_load1 + 6.45}] $right [expr {$y_load1 + 6.75}]
port_label loadgate metal3 [expr {$right - 0.5}] [expr {$y_load1 + 6.45}] $right [expr {$y_load1 + 6.75}]

# clamps to vss while the op-amp sleeps (gate enb)
set clamp_top {w 0.5 l 0.13 nf 1 viagate 0 botc 0}
foreach {cx yc drain_to} [list [expr {$x0 - 30.03}] $y_load1 o1p [expr {$x0 + 30.03}] $y_load1 o1n \
                               [expr {$x0 - 30.03}] $y_load2 loadgate] {
    mos sg13_lv_nmos $cx $yc $clamp_top
    set outer [expr {$cx < $x0 ? $cx - 0.255 : $cx + 0.255}]
    set inner [expr {$cx < $x0 ? $cx + 0.255 : $cx - 0.255}]
    rect metal2 [expr {$inner - 0.1}] [expr {$yc - 0.6}] [expr {$inner + 0.1}] [expr {$yc + 0.6}]
    strip_cut $inner [expr {$yc - 0.5}] [expr {$yc + 0.5}]
    switch $drain_to {
        o1p {set cut [list [expr {$yc + 2.4}] [expr {$yc + 3.6}]]; set span [list [expr {$yc - 0.2}] [expr {$yc + 3.6}]]}
        o1n {set cut [list [expr {$yc - 3.6}] [expr {$yc - 2.4}]]; set span [list [expr {$yc - 3.6}] [expr {$yc + 0.2}]]}
        loadgate {set cut [list [expr {$y_load1 + 6.45}] [expr {$y_load1 + 6.75}]]; set span [list [expr {$y_load1 + 6.45}] [expr {$yc + 0.2}]]}
    }
    rect metal2 [expr {$outer - 0.1}] [lindex $span 0] [expr {$outer + 0.1}] [lindex $span 1]
    strip_cut $outer {*}$cut
    rect metal1 [expr {$cx - 0.215}] [expr {$yc + 0.365}] [expr {$cx + 0.215}] [expr {$yc + 5.75}]
    stack $cx [expr {$yc + 5.6}] 1 3
}
rect metal3 [expr {$x0 - 30.4}] [expr {$y_load1 + 2.4}] [expr {$x0 - 23.85}] [expr {$y_load1 + 3.6}]
rect metal3 [expr {$x0 + 23.85}] [expr {$y_load1 - 3.6}] [expr {$x0 + 30.4}] [expr {$y_load1 - 2.4}]
to_spine enb [expr {$x0 + 30.28}] [expr {$y_load1 + 5.45}] [expr {$y_load1 + 5.75}]
to_spine enb [expr {$x0 - 29.78}] [expr {$y_load2 + 5.45}] [expr {$y_load2 + 5.75}]

# first-stage output lines, from the resistors at the bottom edge up through the pair
rect metal4 [expr {$x0 - 15.44}] 2.5 [expr {$x0 - 14.44}] 136.8
rect metal4 [expr {$x0 + 14.44}] 2.5 [expr {$x0 + 15.44}] 136.8
foreach {yc order above below} $load_rows {
    line_cut [expr {$x0 - 15.44}] [expr {$x0 - 14.44}] {*}[expr {$above eq "o1p" ? [list [expr {$yc + 2.4}] [expr {$yc + 3.6}]] : [list [expr {$yc - 3.6}] [expr {$yc - 2.4}]]}]
    line_cut [expr {$x0 + 14.44}] [expr {$x0 + 15.44}] {*}[expr {$above eq "o1n" ? [list [expr {$yc + 2.4}] [expr {$yc + 3.6}]] : [list [expr {$yc - 3.6}] [expr {$yc - 2.4}]]}]
}

# ------------------------------------------------------------------
# output NMOS with the enable foot and the output reset switch
ptap 25.5 44.8 [expr {$x0 + 27.5}] 45.8
stack 26.0 45.3 1 3
to_spine vss 26.0 45.15 45.45
matched_row sg13_lv_nmos {w 12 l 2 nf 2 viagate 0} $x0 $y_nmos_out 5.5 ABBAABBA 1.65 2.85 2.38
foreach side {-1 1} {
    set cx [expr {$x0 + $side * 23.56}]
    mos sg13_lv_nmos $cx $y_nmos_out {w 12 l 2 nf 1 viagate 0 botc 0}
    foreach strip [list [expr {$cx - 1.19}] [expr {$cx + 1.19}]] {
        strip_cut $strip [expr {$y_nmos_out + 3.9}] [expr {$y_nmos_out + 4.8}]
        strip_cut $strip [expr {$y_nmos_out - 4.8}] [expr {$y_nmos_out - 3.9}]
    }
    dummy_tie [expr {$cx + $side * 1.19}] $cx [expr {$y_nmos_out + 6.0}]
}
gate_bar [expr {$x0 - 21.44}] [expr {$x0 + 21.44}] [expr {$y_nmos_out + 6.0}] 1
gate_bar [expr {$x0 - 21.44}] [expr {$x0 + 21.44}] [expr {$y_nmos_out - 6.0}] -1
stack [expr {$x0 - 14.94}] [expr {$y_nmos_out + 6.265}] 1 4
stack [expr {$x0 + 14.94}] [expr {$y_nmos_out - 6.265}] 1 4

set xfoot [expr {$x0 - 27.69}]
mos sg13_lv_nmos $xfoot $y_nmos_out {w 10 l 0.13 nf 8 viagate 0}
switch_cuts $xfoot $y_nmos_out 8 3.9 4.8 0.6
gate_bar [expr {$xfoot - 2.2}] [expr {$xfoot + 2.2}] [expr {$y_nmos_out + 5.0}] 1
gate_bar [expr {$x0 - 30.85}] [expr {$xfoot + 2.2}] [expr {$y_nmos_out - 5.0}] -1
rect metal1 [expr {$x0 - 30.85}] [expr {$y_nmos_out - 6.75}] [expr {$x0 - 30.55}] [expr {$y_nmos_out - 5.115}]
stack [expr {$x0 - 30.7}] [expr {$y_nmos_out - 6.6}] 1 3
to_spine en [expr {$x0 - 30.7}] [expr {$y_nmos_out - 6.75}] [expr {$y_nmos_out - 6.45}]

set xreset [expr {$x0 + 25.9}]
mos sg13_lv_nmos $xreset $y_nmos_out {w 10 l 0.13 nf 1 viagate 0}
strip_cut [expr {$xreset - 0.255}] [expr {$y_nmos_out + 1.65}] [expr {$y_nmos_out + 2.85}]
strip_cut [expr {$xreset + 0.255}] [expr {$y_nmos_out - 2.85}] [expr {$y_nmos_out - 1.65}]
gate_bar [expr {$xreset - 0.3}] [expr {$x0 + 27.0}] [expr {$y_nmos_out + 5.0}] 1
gate_bar [expr {$xreset - 0.3}] [expr {$xreset + 0.3}] [expr {$y_nmos_out - 5.0}] -1
stack [expr {$x0 + 26.75}] [expr {$y_nmos_out + 5.265}] 1 4

to_spine vss [expr {$x0 + 24.85}] [expr {$y_nmos_out + 3.9}] [expr {$y_nmos_out + 4.8}]
to_spine vss [expr {$x0 + 24.85}] [expr {$y_nmos_out - 4.8}] [expr {$y_nmos_out - 3.9}]
rect metal3 [expr {$xfoot - 2.2}] [expr {$y_nmos_out - 0.6}] [expr {$x0 + 21.73}] [expr {$y_nmos_out + 0.6}]
rect metal3 [expr {$x0 - 19.35}] [expr {$y_nmos_out + 1.65}] $right [expr {$y_nmos_out + 2.85}]
rect metal3 [expr {$x0 - 19.35}] [expr {$y_nmos_out - 2.85}] $right [expr {$y_nmos_out - 1.65}]
port_label outp metal3 [expr {$right - 0.5}] [expr {$y_nmos_out + 1.65}] $right [expr {$y_nmos_out + 2.85}]
port_label outn metal3 [expr {$right - 0.5}] [expr {$y_nmos_out - 2.85}] $right [expr {$y_nmos_out - 1.65}]

# ------------------------------------------------------------------
# output PMOS and head switch (vdd well)
rect nwell 25.0 30.6 [expr {$x0 + 14.3}] 43.9
ntap 25.5 31.0 [expr {$x0 + 13.8}] 32.0
stack 26.0 31.5 1 3
to_spine vdd 26.0 31.35 31.65

set xhead [expr {$x0 - 24.85}]
mos sg13_lv_pmos $xhead $y_pmos_out {w 10 l 0.13 nf 40 viagate 0}
switch_cuts $xhead $y_pmos_out 40 2.4 3.6 1.0
gate_bar [expr {$xhead - 10.2}] [expr {$xhead + 10.2}] [expr {$y_pmos_out + 5.0}] 1
gate_bar [expr {$xhead - 10.2}] [expr {$xhead + 10.2}] [expr {$y_pmos_out - 5.0}] -1
gate_bar 25.75 [expr {$xhead - 10.0}] [expr {$y_pmos_out + 5.0}] 1
stack 26.0 [expr {$y_pmos_out + 5.265}] 1 3
to_spine enb 26.0 [expr {$y_pmos_out + 5.115}] [expr {$y_pmos_out + 5.415}]
to_spine vdd [expr {$xhead + 10.3}] [expr {$y_pmos_out + 2.4}] [expr {$y_pmos_out + 3.6}]
to_spine vdd [expr {$xhead + 10.3}] [expr {$y_pmos_out - 3.6}] [expr {$y_pmos_out - 2.4}]
to_spine vddh [expr {$x0 + 13.9}] [expr {$y_pmos_out - 1.0}] [expr {$y_pmos_out + 1.0}]

# outputs interleaved ABBABABAAB (A = outp), vddh dummies at the ends
set order ABBABABAAB
for {set k 0} {$k < 10} {incr k} {
    set cx [expr {$x0 + ($k - 4.5) * 2.5}]
    mos sg13_lv_pmos $cx $y_pmos_out {w 10 l 0.5 nf 2 viagate 0}
    strip_cut [expr {$cx - 0.88}] [expr {$y_pmos_out - 1.0}] [expr {$y_pmos_out + 1.0}]
    strip_cut [expr {$cx + 0.88}] [expr {$y_pmos_out - 1.0}] [expr {$y_pmos_out + 1.0}]
    if {[string index $order $k] eq "A"} {
        strip_cut $cx [expr {$y_pmos_out + 2.4}] [expr {$y_pmos_out + 3.6}]
    } else {
        strip_cut $cx [expr {$y_pmos_out - 3.6}] [expr {$y_pmos_out - 2.4}]
    }
}
rect metal3 [expr {$x0 - 11.35}] [expr {$y_pmos_out + 2.4}] [expr {$x0 + 11.35}] [expr {$y_pmos_out + 3.6}]
rect metal3 [expr {$x0 - 11.35}] [expr {$y_pmos_out - 3.6}] [expr {$x0 + 11.35}] [expr {$y_pmos_out - 2.4}]
foreach side {-1 1} {
    set cx [expr {$x0 + $side * 13.31}]
    mos sg13_lv_pmos $cx $y_pmos_out {w 10 l 0.5 nf 1 viagate 0 botc 0}
    strip_cut [expr {$cx - 0.44}] [expr {$y_pmos_out - 1.0}] [expr {$y_pmos_out + 1.0}]
    strip_cut [expr {$cx + 0.44}] [expr {$y_pmos_out - 1.0}] [expr {$y_pmos_out + 1.0}]
    dummy_tie [expr {$cx + $side * 0.44}] $cx [expr {$y_pmos_out + 5.0}]
}
gate_bar [expr {$x0 - 11.94}] [expr {$x0 + 11.94}] [expr {$y_pmos_out + 5.0}] 1
gate_bar [expr {$x0 - 11.94}] [expr {$x0 + 11.94}] [expr {$y_pmos_out - 5.0}] -1

# The output gates leave through a narrow Metal2 tongue, because the
# 0.5 um fingers leave no room for a full via pad beside the strips.
set xtongue [expr {$x0 - 11.69}]
rect via1 [expr {$xtongue - 0.1}] [expr {$y_pmos_out - 5.365}] [expr {$xtongue + 0.1}] [expr {$y_pmos_out - 5.165}]
rect metal2 [expr {$xtongue - 0.1}] [expr {$y_pmos_out - 6.25}] [expr {$xtongue + 0.1}] [expr {$y_pmos_out - 5.115}]
rect metal3 [expr {$xtongue - 0.25}] [expr {$y_pmos_out - 6.3}] [expr {$xtongue + 0.25}] [expr {$y_pmos_out - 5.9}]
rect via2 [expr {$xtongue - 0.1}] [expr {$y_pmos_out - 6.2}] [expr {$xtongue + 0.1}] [expr {$y_pmos_out - 6.0}]
to_spine pgate2 $xtongue [expr {$y_pmos_out - 6.3}] [expr {$y_pmos_out - 5.9}]

# output lines under the Miller capacitors, from the PMOS row up to the loads
foreach {xleft xright} [list [expr {$x0 - 11}] [expr {$x0 - 9}] [expr {$x0 + 9}] [expr {$x0 + 11}]] {
    rect metal4 $xleft [expr {$y_pmos_out - 3.6}] $xright 86.0
}
foreach {xleft xright} [list [expr {$x0 - 11}] [expr {$x0 - 9}]] {
    line_cut $xleft $xright [expr {$y_pmos_out + 2.4}] [expr {$y_pmos_out + 3.6}]
    line_cut $xleft $xright [expr {$y_nmos_out + 1.65}] [expr {$y_nmos_out + 2.85}]
}
foreach {xleft xright} [list [expr {$x0 + 9}] [expr {$x0 + 11}]] {
    line_cut $xleft $xright [expr {$y_pmos_out - 3.6}] [expr {$y_pmos_out - 2.4}]
    line_cut $xleft $xright [expr {$y_nmos_out - 2.85}] [expr {$y_nmos_out - 1.65}]
}

# ------------------------------------------------------------------
# resistors under the capacitors, mirrored about the axis
to_spine pgate2 [expr {$x0 + 4.25}] 0.65 0.95
rect metal3 [expr {$x0 - 37.0}] 29.3 $right 29.7
port_label stage1cm metal3 [expr {$right - 0.5}] 29.3 $right 29.7
foreach side {-1 1} {
    set xfirst [expr {$x0 + $side * 14.94}]
    set xsense [expr {$x0 + $side * 36.5}]

    # CM sense resistor, twelve straight pieces in series (10 x 24 um + 2 x 25 um)
    for {set i 0} {$i < 12} {incr i} {
        set length [expr {$i == 0 || $i == 11 ? 25 : 24}]
        set xpiece($i) [expr {$x0 + $side * (12 + 2 * $i)}]
        place rppd [list w 0.5 l $length bar 0 guard 0] $xpiece($i) 15.5
        set ytop($i) [expr {15.5 + $length / 2.0}]
        set ybot($i) [expr {15.5 - $length / 2.0}]
    }
    for {set i 0} {$i < 11} {incr i} {
        set j [expr {$i + 1}]
        if {$i % 2 == 0} {
            rect metal2 [expr {min($xpiece($i), $xpiece($j)) - 0.18}] [expr {min($ytop($i), $ytop($j)) + 0.055}] \
                [expr {max($xpiece($i), $xpiece($j)) + 0.18}] [expr {max($ytop($i), $ytop($j)) + 0.425}]
        } else {
            rect metal2 [expr {min($xpiece($i), $xpiece($j)) - 0.18}] [expr {min($ybot($i), $ybot($j)) - 0.425}] \
                [expr {max($xpiece($i), $xpiece($j)) + 0.18}] [expr {max($ybot($i), $ybot($j)) - 0.055}]
        }
    }
    set yend [expr {$ybot(0) - 0.24}]
    stack $xpiece(0) $yend 2 3
    rect metal3 [expr {min($xpiece(0), $xfirst)}] [expr {$yend - 0.15}] [expr {max($xpiece(0), $xfirst)}] [expr {$yend + 0.15}]
    line_cut [expr {$xfirst - 0.5}] [expr {$xfirst + 0.5}] [expr {$yend - 0.15}] [expr {$yend + 0.15}]
    rect metal2 [expr {min($xpiece(11), $xsense)}] [expr {$yend - 0.185}] [expr {max($xpiece(11), $xsense)}] [expr {$yend + 0.185}]
    stack $xsense $yend 2 4
    rect metal4 [expr {$xsense - 0.5}] [expr {$yend - 0.15}] [expr {$xsense + 0.5}] 152.0
    line_cut [expr {$xsense - 0.5}] [expr {$xsense + 0.5}] 29.3 29.7
    rect via4 [expr {$xsense - 0.4}] 123.0 [expr {$xsense + 0.4}] 151.0

    # nulling resistor, from the first-stage line to the Miller landing below the capacitors
    set xnull [expr {$x0 + $side * 9}]
    set xland [expr {$x0 + $side * 13}]
    place rppd {w 2 l 8 bar 0 guard 0} $xnull 8.0
    rect metal2 [expr {min($xnull, $xfirst) - 0.1}] 12.09 [expr {max($xnull, $xfirst) + 0.1}] 12.39
    stack $xfirst 12.24 2 4
    rect metal2 [expr {$xnull - 0.1}] 1.85 [expr {$xnull + 0.1}] 3.76
    rect metal2 [expr {min($xnull, $xland) - 0.1}] 1.85 [expr {max($xnull, $xland) + 0.1}] 2.15
    stack $xland 2.0 2 5
    landing $xland 2.0
    rect metal6 [expr {$xland - 0.82}] 1.18 [expr {$xland + 0.82}] 5.0

    # zero resistor of the output CM loop, fed from pgate2 along the bottom edge
    set xzero [expr {$x0 + $side * 4}]
    place rppd {w 1 l 4 bar 0 guard 0} $xzero 3.5
    stack $xzero 1.26 2 3
    rect metal3 [expr {$xzero - 0.25}] 0.65 [expr {$xzero + 0.25}] 1.41
}

# cmzp lands beside its resistor, cmzn one capacitor higher through a Metal2 riser
rect metal2 [expr {$x0 - 4.1}] 5.59 [expr {$x0 - 1.5}] 5.89
stack [expr {$x0 - 1.5}] 5.74 2 5
landing [expr {$x0 - 1.5}] 5.74
rect metal6 [expr {$x0 - 2.32}] 4.92 [expr {$x0 - 0.68}] 9.0
rect metal2 [expr {$x0 + 3.9}] 5.59 [expr {$x0 + 4.1}] 27.4
stack [expr {$x0 + 4}] 27.4 2 5
landing [expr {$x0 + 4}] 27.4
rect metal6 [expr {$x0 + 3.18}] 26.58 [expr {$x0 + 4.82}] 30.2

# ------------------------------------------------------------------
# capacitors over the devices
# Miller capacitors in two columns, bottom plates on the outputs
foreach side {-1 1} {
    set xc [expr {$x0 + $side * 23.7}]
    for {set j 0} {$j < 4} {incr j} {place cap_cmim {w 27 l 27} $xc [expr {18.1 + $j * 28.8}]}
    rect metal5 [expr {$xc - 14.1}] 4.0 [expr {$xc + 14.1}] 118.6
    rect metal6 [expr {$xc - 13.3}] 4.8 [expr {$xc + 13.3}] 117.8
    set xout [expr {$x0 + $side * 10.3}]
    rect via4 [expr {$xout - 0.6}] 41.0 [expr {$xout + 0.6}] 85.8
    place cap_cmim {w 28 l 28} $xc 137.2
    set xfirst [expr {$x0 + $side * 14.94}]
    stack $xfirst 120.6 4 5
    landing $xfirst 120.6
    rect metal6 [expr {$xfirst - 0.82}] 119.78 [expr {$xfirst + 0.82}] 123.5
}
place cap_cmim {w 16 l 16} $x0 16.6
place cap_cmim {w 16 l 16} $x0 37.8
rect metal5 [expr {$x0 - 9.6}] 8.0 [expr {$x0 - 8.6}] 25.2
rect metal5 [expr {$x0 + 8.6}] 29.2 [expr {$x0 + 9.6}] 46.4
save cf_opamp_core

# ------------------------------------------------------------------
# bias cell, which writes itself into build/layout relative to the checkout
cd $root
source $root/layout/cf_opamp_bias.tcl
cd $root/build/layout

# ------------------------------------------------------------------
# cf_opamp: core at the origin, bias cell 10 um to its left
load cf_opamp
getcell cf_opamp_core child 0 0 parent 0 0
identify core
getcell cf_opamp_bias child lr parent -10 0
identify bias
select cell bias
set bias_left [lindex [box values] 0]
select clear

dict for {net line} $spine {
    lassign $line x1 x2 yc width
    rect metal3 -10 [expr {$yc - $width / 2.0}] 0 [expr {$yc + $width / 2.0}]
}

# ports on drawn shapes of this cell
set pins [dict create \
    vdd      {metal3 -10.0 8.0 0.0 12.0} \
    vss      {metal3 -10.0 2.0 0.0 6.0} \
    en       {metal3 -10.0 27.5 0.0 28.5} \
    inp      [list metal3 [expr {$right - 0.5}] 88.05 $right 88.35] \
    inn      [list metal3 [expr {$right - 0.5}] 88.65 $right 88.95] \
    outp     [list metal3 [expr {$right - 0.5}] [expr {$y_nmos_out + 1.65}] $right [expr {$y_nmos_out + 2.85}]] \
    outn     [list metal3 [expr {$right - 0.5}] [expr {$y_nmos_out - 2.85}] $right [expr {$y_nmos_out - 1.65}]] \
    stage1cm [list metal3 [expr {$right - 0.5}] 29.3 $right 29.7] \
    loadgate [list metal3 [expr {$right - 0.5}] [expr {$y_load1 + 6.45}] $right [expr {$y_load1 + 6.75}]] \
    cmrst    [list metal3 [expr {$right - 0.5}] 87.45 $right 87.75]]

# the bias cell's outer pins, read from its saved view (0.005 um units)
set view [open cf_opamp_bias.mag]
foreach line [split [read $view] \n] {
    if {[regexp {^rlabel (metal[23]) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (senp|senn|cmref|iref)$} $line \
            -> layer x1 y1 x2 y2 net]} {
        dict set pins $net [list $layer [expr {$bias_left + $x1 / 200.0}] [expr {$y1 / 200.0}] \
            [expr {$bias_left + $x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
}
close $view

# labelled in the schematic's port order
foreach net {vdd vss inp inn outp outn senp senn cmref stage1cm loadgate iref en cmrst} {
    lassign [dict get $pins $net] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    port_label $net $layer $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------
# views
writeall force
gds write cf_opamp.gds
add_extblock cf_opamp.gds
quit -noprompt
