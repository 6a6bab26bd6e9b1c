# cf_opamp_bias: reference, CMFB amplifier, enable logic and sense network of cf_opamp

namespace eval cf_bias {
    variable out build/layout
    variable cells {}
    variable pin
}

# drawing helpers, all sizes in um

proc cf_bias::num {v} { return [format %.3f $v] }

proc cf_bias::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    paint $layer
}

proc cf_bias::hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc cf_bias::vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via centred at x y, cut area w by h, metal pads 0.05 larger on every side
proc cf_bias::via {type x y {w 0.2} {h 0.2}} {
    set pair [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}} $type]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    foreach layer $pair {
        rect $layer [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] \
            [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}]
    }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# TopVia1 from Metal5 to TopMetal1 with the wide TopMetal1 landing it needs
proc cf_bias::topvia {x y} {
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc cf_bias::generate {device args} {
    variable cells
    set name [magic::gencell_makecell sg13g2::$device {*}$args]
    if {[lsearch $cells $name] < 0} { lappend cells $name }
    return $name
}

proc cf_bias::place {cell name x y} {
    getcell $cell child 0 0 parent [num $x]um [num $y]um
    identify $name
}

# tap strip: diffusion, contacts and Metal1, 1 um high
proc cf_bias::tap {kind x1 x2 y} {
    lassign [dict get {n {nsd nsc} p {psd psc}} $kind] diffusion contact
    rect $diffusion $x1 $y [expr {$x2}] [expr {$y + 1.0}]
    rect metal1 $x1 $y $x2 [expr {$y + 1.0}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y + 0.3}] [expr {$x2 - 0.3}] [expr {$y + 0.7}]
}

# single-finger MOS with its diffusion centred at x and its bottom edge at yb;
# the gate contact sits below the channel
proc cf_bias::mos {name device w l x yb} {
    variable pin
    set cell [generate $device w $w l $l nf 1 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0]
    place $cell $name $x [expr {$yb + $w / 2.0 - 0.095}]
    set offset [expr {$l / 2.0 + 0.19}]
    set pin($name,D) [expr {$x - $offset}]
    set pin($name,S) [expr {$x + $offset}]
    set pin($name,G) $x
    set pin($name,yb) $yb
    set pin($name,top) [expr {$yb + $w - 0.07}]
    set pin($name,bot) [expr {$yb + 0.07}]
}

# drain or source strip up to a Metal3 track at y
proc cf_bias::up {name term y {w 0.3}} {
    variable pin
    set x $pin($name,$term)
    set top $pin($name,top)
    via via1 $x [expr {$top - 0.15}]
    vwire metal2 $x [expr {$top - 0.3}] [expr {$y + 0.15}] $w
    via via2 $x $y
}

# drain or source strip down to a Metal3 bar at y
proc cf_bias::down {name term y {w 0.3} {cut 0.2}} {
    variable pin
    set x $pin($name,$term)
    set bot $pin($name,bot)
    via via1 $x [expr {$bot + 0.15}]
    vwire metal2 $x [expr {$bot + 0.3}] [expr {$y - $cut / 2.0}] $w
    via via2 $x $y [expr {$w - 0.1}] $cut
}

# gate contact down to a Metal3 track at y
proc cf_bias::gate {name y {w 0.3} {cut 0.2}} {
    variable pin
    set x $pin($name,G)
    set yg [expr {$pin($name,yb) - 0.3}]
    via via1 $x $yg
    vwire metal2 $x [expr {$yg + 0.15}] [expr {$y - $cut / 2.0}] $w
    via via2 $x $y [expr {$w - 0.1}] $cut
}

# drain, gate and source of a dummy shorted in Metal1 and run to a tap at y
proc cf_bias::dummy {name y} {
    variable pin
    rect metal1 [expr {$pin($name,D) - 0.13}] [expr {$pin($name,yb) - 0.45}] \
        [expr {$pin($name,S) + 0.13}] [expr {$y + 0.1}]
}

# strip extended in Metal1 to a tap at y
proc cf_bias::strap {name term y} {
    variable pin
    vwire metal1 $pin($name,$term) $pin($name,top) [expr {$y + 0.1}] 0.26
}

# Metal1 bridge between two neighbouring strips
proc cf_bias::bridge {name1 term1 name2 term2} {
    variable pin
    set y1 [expr {max($pin($name1,bot), $pin($name2,bot))}]
    set y2 [expr {min($pin($name1,top), $pin($name2,top))}]
    rect metal1 [expr {$pin($name1,$term1) - 0.13}] $y1 [expr {$pin($name2,$term2) + 0.13}] $y2
}

proc cf_bias::label_port {net layer x1 y1 x2 y2} {
    box values [num $x1]um [num $y1]um [num $x2]um [num $y2]um
    label $net c $layer
    port make
}

proc cf_bias::build {} {
    variable out
    variable cells
    variable pin

    set previous [cellname list self]
    load cf_opamp_bias -quiet
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
    drc off
    set cells {}
    array unset pin

    # cell outline and interface
    set width 97.0
    set spine_x0 81.0
    set spines {vddh pbias pgate2 enb en nbias ncas cmpm cmda cmdb vssb senp cms senn cmtb cmta}
    foreach net $spines {
        set sx($net) [expr {$spine_x0 + [lsearch $spines $net]}]
    }
    set bars {vss 4.0 4.0 vdd 10.0 4.0 vddh 16.0 4.0 pbias 20.5 1.0 pgate2 23.0 1.0
        enb 25.5 1.0 en 28.0 1.0}
    foreach {net y w} $bars {
        set bar($net) $y
        rect metal3 0 [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
    }

    # vss and vdd rails along the left edge
    rect metal2 0 0 $width 1.0
    vwire metal2 1.1 0 115.6 1.0
    via via2 1.1 $bar(vss) 0.6 3.0
    vwire metal2 2.7 8.0 50.6 1.0
    via via2 2.7 $bar(vdd) 0.6 3.0

    # sense resistors in eight segments each, P N P about the centre
    set rsen [generate rppd w 0.5 l 24.125 bar 0 guard 0 vias 0]
    set xr0 44.5
    for {set k 0} {$k < 16} {incr k} {
        set xr($k) [expr {$xr0 + 1.6 * $k}]
        place $rsen rsen_$k $xr($k) 15.0
    }
    set rtop {27.16 27.45}
    set rbot {2.55 2.84}
    foreach {a b} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        rect metal1 [expr {$xr($a) - 0.23}] [lindex $rtop 0] [expr {$xr($b) + 0.23}] [lindex $rtop 1]
    }
    foreach {a b} {1 2 13 14 5 6 7 8 9 10} {
        rect metal1 [expr {$xr($a) - 0.23}] [lindex $rbot 0] [expr {$xr($b) + 0.23}] [lindex $rbot 1]
    }
    rect metal1 [expr {$xr(3) - 0.23}] 1.6 [expr {$xr(3) + 0.23}] 2.84
    rect metal1 [expr {$xr(12) - 0.23}] 1.6 [expr {$xr(12) + 0.23}] 2.84
    rect metal1 [expr {$xr(3) - 0.23}] 1.6 [expr {$xr(12) + 0.23}] 1.9

    # common-mode degeneration resistor
    set rdeg [generate rppd w 1 l 25 bar 0 guard 0 vias 0]
    for {set k 0} {$k < 4} {incr k} {
        set xd($k) [expr {71.5 + 2.5 * $k}]
        place $rdeg rdeg_$k $xd($k) 15.0
    }
    foreach {a b} {0 1 2 3} {
        rect metal1 [expr {$xd($a) - 0.48}] 27.6 [expr {$xd($b) + 0.48}] 27.885
    }
    rect metal1 [expr {$xd(1) - 0.48}] 2.115 [expr {$xd(2) + 0.48}] 2.4

    # resistor ends into channel 0
    set c0 {senp 30.0 senn 30.8 cms 31.6 cmta 32.4 cmtb 33.2}
    foreach {net y} $c0 { set track0($net) $y }
    foreach {x y net} [list $xr(0) 2.695 senp $xr(15) 2.695 cms $xr(4) 2.695 senn \
            $xr(11) 2.695 cms $xd(0) 2.26 cmta $xd(3) 2.26 cmtb] {
        via via1 $x $y
        vwire metal2 $x [expr {$y - 0.15}] [expr {$track0($net) + 0.15}]
        via via2 $x $track0($net)
    }
    hwire metal3 $track0(senp) $xr(0) $sx(senp)
    hwire metal3 $track0(senn) $xr(4) $sx(senn)
    hwire metal3 $track0(cms) $xr(11) $sx(cms)
    hwire metal3 $track0(cmta) $xd(0) $sx(cmta)
    hwire metal3 $track0(cmtb) $xd(3) $sx(cmtb)

    # row 1: PMOS on vdd well, CMFB tails beside MPREF
    set yb1 39.0
    set x 5.0
    foreach {name w l gap} {
        DP1 10 1 1.0  MCMTA_0 10 1 1.0  MCMTB_0 10 1 1.0  MPREF_0 10 1 1.0
        MPREF_1 10 1 1.0  MCMTB_1 10 1 1.0  MCMTA_1 10 1 1.0  DP2 10 1 1.5
        MCMPM 4 1 1.0  MCMPO 4 1 1.5
        MCLPB 0.5 0.13 1.0  MCLPM 0.5 0.13 1.0  MCLPG 0.5 0.13 1.0  MINVP 1 0.13 1.5
        MREFSW2 4 0.13 0.5  MREFSW1 4 0.13 0
    } {
        set half [expr {$l / 2.0 + 0.34}]
        mos $name sg13_lv_pmos $w $l [expr {$x + $half}] $yb1
        set x [expr {$x + 2 * $half + $gap}]
    }
    rect nwell 1.8 [expr {$yb1 - 0.5}] [expr {$x + 0.6}] 51.0
    tap n 2.2 [expr {$x}] 49.6
    via via1 2.7 50.1 0.2 0.6

    # tails and MPREF run straight down to the vddh and pbias bars
    foreach name {MCMTA_0 MCMTB_0 MPREF_0 MPREF_1 MCMTB_1 MCMTA_1 MCMPM MCMPO} {
        down $name S $bar(vddh) 0.6 3.0
    }
    foreach name {MCMTA_0 MCMTB_0 MPREF_0 MPREF_1 MCMTB_1 MCMTA_1} {
        gate $name $bar(pbias) 0.3 0.6
    }
    foreach name {MPREF_0 MPREF_1} {
        down $name D $bar(pbias) 0.6 0.6
    }
    dummy DP1 49.6
    dummy DP2 49.6
    strap MINVP S 49.6
    bridge MREFSW2 S MREFSW1 D

    set c0u {cmpm 34.6 en 35.4 enb 36.2}
    foreach {net y} $c0u { set track0u($net) $y }
    foreach {name net} {MCMPM cmpm MCMPO cmpm MCLPB en MCLPM en MCLPG en MINVP en
            MREFSW2 enb MREFSW1 enb} {
        gate $name $track0u($net)
    }
    hwire metal3 $track0u(cmpm) $pin(MCMPM,G) $sx(cmpm)
    hwire metal3 $track0u(en) $pin(MCLPB,G) $sx(en)
    hwire metal3 $track0u(enb) $pin(MREFSW2,G) $sx(enb)

    set c1 {cmta 51.8 cmtb 52.6 cmpm 53.4 pgate2 54.2 pbias 55.0 vddh 55.8 enb 56.6
        ncas 57.4 iref 58.2}
    foreach {net y} $c1 { set track1($net) $y }
    foreach {name term net} {MCMTA_0 D cmta MCMTA_1 D cmta MCMTB_0 D cmtb MCMTB_1 D cmtb
            MCMPM D cmpm MCMPO D pgate2 MCLPB D pbias MCLPB S vddh MCLPM D cmpm
            MCLPM S vddh MCLPG D pgate2 MCLPG S vddh MINVP D enb MREFSW2 D ncas
            MREFSW1 S iref} {
        up $name $term $track1($net)
        lappend reach1($net) $pin($name,$term)
    }
    foreach {net y} $c1 {
        set xs [lsort -real $reach1($net)]
        if {$net eq "iref"} {
            hwire metal3 $y 0.2 [lindex $xs end]
        } else {
            hwire metal3 $y [lindex $xs 0] $sx($net)
        }
    }

    # row 2: NMOS mirrors, CMFB loads, clamps and the inverter
    set yb2 65.0
    set x 5.0
    foreach {name w l gap} {
        DN1 8 4 1.0  MREF 8 4 1.0  MMIR 8 4 1.0  DN2 8 4 1.5
        DN3 8 0.5 1.0  MREFC 8 0.5 1.0  MMIRC 8 0.5 1.0  DN4 8 0.5 1.5
        DN5 4 2 1.0  MCMNMA 4 2 1.0  MCMNA 4 2 1.0  MCMNB 4 2 1.0  MCMNMB 4 2 1.0  DN6 4 2 1.5
        MCLNB 0.5 0.13 1.0  MCLNC 0.5 0.13 1.0  MCLDA 0.5 0.13 1.0  MCLDB 0.5 0.13 1.5
        MINVN1 1 0.13 0.5  MINVN2 1 0.13 0
    } {
        set half [expr {$l / 2.0 + 0.34}]
        mos $name sg13_lv_nmos $w $l [expr {$x + $half}] $yb2
        set x [expr {$x + 2 * $half + $gap}]
    }
    tap p 0.6 [expr {$x + 0.5}] 73.6
    via via1 1.1 74.1 0.2 0.6
    foreach name {DN1 DN2 DN3 DN4 DN5 DN6} { dummy $name 73.6 }
    strap MINVN2 S 73.6
    bridge MINVN1 S MINVN2 D

    set c1u {nbias 59.4 ncas 60.2 cmda 61.0 cmdb 61.8 enb 62.6 en 63.4}
    foreach {net y} $c1u { set track1u($net) $y }
    foreach {name net} {MREF nbias MMIR nbias MREFC ncas MMIRC ncas MCMNMA cmda MCMNA cmda
            MCMNB cmdb MCMNMB cmdb MCLNB enb MCLNC enb MCLDA enb MCLDB enb MINVN1 en
            MINVN2 en} {
        gate $name $track1u($net)
        lappend reach1u($net) $pin($name,G)
    }
    foreach {net y} $c1u {
        hwire metal3 $y [lindex [lsort -real $reach1u($net)] 0] $sx($net)
    }

    set c2 {vssb 75.4 nbias 76.2 nmirs 77.0 ncas 77.8 pbias 78.6 pgate2 79.4 cmda 80.2
        cmdb 81.0 cmpm 81.8 enb 82.6}
    foreach {net y} $c2 { set track2($net) $y }
    foreach {name term net} {MREF D nbias MREF S vssb MMIR D nmirs MMIR S vssb
            MREFC D ncas MREFC S nbias MMIRC D pbias MMIRC S nmirs
            MCMNMA D pgate2 MCMNMA S vssb MCMNA D cmda MCMNA S vssb
            MCMNB D cmdb MCMNB S vssb MCMNMB D cmpm MCMNMB S vssb
            MCLNB D nbias MCLNB S vssb MCLNC D ncas MCLNC S vssb
            MCLDA D cmda MCLDA S vssb MCLDB D cmdb MCLDB S vssb MINVN1 D enb} {
        up $name $term $track2($net)
        lappend reach2($net) $pin($name,$term)
    }
    foreach {net y} $c2 {
        set xs [lsort -real $reach2($net)]
        if {$net eq "nmirs"} {
            hwire metal3 $y [lindex $xs 0] [lindex $xs end]
        } else {
            hwire metal3 $y [lindex $xs 0] $sx($net)
        }
    }

    # row 3: CMFB pair A B B A, each half in its own well tied to its source
    set yb3 86.0
    foreach {name x} {DA1 5.84 MCMA_0 8.52 MCMB_0 15.2 MCMB_1 17.88 MCMA_1 23.56 DA2 26.24} {
        mos $name sg13_lv_pmos 10 1 $x $yb3
    }
    foreach {x1 x2} {4.4 10.96 13.76 19.32 22.12 27.68} {
        rect nwell $x1 [expr {$yb3 - 0.5}] $x2 98.0
        tap n [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 96.6
    }
    foreach name {DA1 DA2} { dummy $name 96.6 }
    foreach name {MCMA_0 MCMB_0 MCMB_1 MCMA_1} { strap $name S 96.6 }

    set c2u {cms 83.6 cmref 84.4}
    foreach {net y} $c2u { set track2u($net) $y }
    foreach name {MCMA_0 MCMA_1} { gate $name $track2u(cms) }
    foreach name {MCMB_0 MCMB_1} { gate $name $track2u(cmref) }
    hwire metal3 $track2u(cms) $pin(MCMA_0,G) $sx(cms)
    hwire metal3 $track2u(cmref) 0.2 $pin(MCMB_1,G)

    set c3 {cmda 98.8 cmdb 99.6 cmta 100.4 cmtb 101.2}
    foreach {net y} $c3 { set track3($net) $y }
    foreach {name net} {MCMA_0 cmda MCMA_1 cmda MCMB_0 cmdb MCMB_1 cmdb} {
        up $name D $track3($net)
    }
    foreach {name net} {MCMA_0 cmta MCMA_1 cmta MCMB_0 cmtb} {
        set xs $pin($name,S)
        via via1 $xs 97.1
        vwire metal2 $xs 97.0 [expr {$track3($net) + 0.15}]
        via via2 $xs $track3($net)
    }
    hwire metal3 $track3(cmda) $pin(MCMA_0,D) $sx(cmda)
    hwire metal3 $track3(cmdb) $pin(MCMB_0,D) $sx(cmdb)
    hwire metal3 $track3(cmta) $pin(MCMA_0,S) $sx(cmta)
    hwire metal3 $track3(cmtb) $pin(MCMB_0,S) $sx(cmtb)

    # row 4: thick-oxide footer, ten fingers with shared diffusion
    set yb4 104.0
    set xf 10.5
    set foot [generate sg13_hv_nmos w 10 l 0.45 nf 10 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0]
    place $foot MFOOT $xf [expr {$yb4 + 5.0 - 0.095}]
    tap p 0.6 16.0 114.6
    via via1 1.1 115.1 0.2 0.6
    rect metal1 [expr {$xf - 3.94}] [expr {$yb4 - 0.45}] [expr {$xf + 3.94}] [expr {$yb4 - 0.14}]
    set track3u(en) 102.4
    set track4(vssb) 116.8
    foreach k {2 7} {
        set pin(MFOOT_$k,G) [expr {$xf - 3.735 + 0.83 * $k}]
        set pin(MFOOT_$k,yb) $yb4
        gate MFOOT_$k $track3u(en)
    }
    hwire metal3 $track3u(en) $pin(MFOOT_2,G) $sx(en)
    for {set k 0} {$k <= 10} {incr k} {
        set xs [expr {$xf - 4.15 + 0.83 * $k}]
        if {$k % 2} {
            vwire metal1 $xs 113.9 114.7 0.26
        } else {
            via via1 $xs 113.78
            vwire metal2 $xs 113.63 [expr {$track4(vssb) + 0.15}]
            via via2 $xs $track4(vssb)
        }
    }
    hwire metal3 $track4(vssb) [expr {$xf - 4.15}] $sx(vssb)

    # caps: CSENP over CSENN in the middle column, degeneration caps beside them
    set cap [generate cap_cmim w 20 l 20]
    foreach {name x y} {CCMDEG3 14 138 CSENN 38 138 CCMDEG4 62 138
            CCMDEG1 14 162 CSENP 38 162 CCMDEG2 62 162} {
        place $cap $name $x $y
    }
    foreach x {14 38 62} {
        rect metal5 [expr {$x - 2.0}] 148.0 [expr {$x + 2.0}] 152.0
    }
    foreach x {14 62} {
        rect metal6 [expr {$x - 2.0}] 147.0 [expr {$x + 2.0}] 153.0
        rect metal6 [expr {$x - 2.0}] 171.0 [expr {$x + 2.0}] 174.5
        rect metal5 [expr {$x - 2.0}] 125.0 [expr {$x + 2.0}] 128.0
    }
    rect metal5 12.0 124.0 [expr {$sx(cmtb) + 0.3}] 125.5
    via via4 $sx(cmtb) 124.75
    rect metal6 12.0 173.6 [expr {$sx(cmta) + 0.9}] 175.4
    topvia $sx(cmta) 174.5
    via via4 $sx(cmta) 174.5

    # sense nodes: TopMetal1 tabs into the gaps beside the middle column
    rect metal6 25.6 161.0 28.5 163.0
    topvia 26.4 162.0
    via via4 26.4 162.0
    rect metal6 47.5 137.0 50.4 139.0
    topvia 49.6 138.0
    via via4 49.6 138.0
    via via4 38.0 130.0

    # Metal4 from the caps to the spines
    set jog {senp 119.0 26.4 162.0 cms 120.4 38.0 130.0 senn 121.8 49.6 138.0}
    foreach {net y xc yc} $jog {
        vwire metal4 $xc $y $yc 0.4
        hwire metal4 $y $xc $sx($net)
        set track5($net) $y
    }
    via via3 26.4 $track5(senp)
    via via3 49.6 $track5(senn)
    hwire metal3 $track5(senp) 0.2 26.4
    hwire metal3 $track5(senn) 0.2 49.6

    # spines: every track of a net joined by one Metal4 column
    set taps [dict create]
    foreach {net y} $c0 { dict lappend taps $net $y }
    foreach {net y} $c0u { dict lappend taps $net $y }
    foreach {net y} $c1 { dict lappend taps $net $y }
    foreach {net y} $c1u { dict lappend taps $net $y }
    foreach {net y} $c2 { dict lappend taps $net $y }
    foreach {net y} $c2u { dict lappend taps $net $y }
    foreach {net y} $c3 { dict lappend taps $net $y }
    dict lappend taps en $track3u(en)
    dict lappend taps vssb $track4(vssb)
    foreach net {senp cms senn} { dict lappend taps $net $track5($net) }
    foreach net {vddh pbias pgate2 enb en} { dict lappend taps $net $bar($net) }
    foreach net $spines {
        set ys [lsort -real [dict get $taps $net]]
        set top [lindex $ys end]
        if {$net eq "cmtb"} { set top 124.75 }
        if {$net eq "cmta"} { set top 174.5 }
        vwire metal4 $sx($net) [lindex $ys 0] $top 0.4
        foreach y $ys {
            if {$net in {senp cms senn} && $y == $track5($net)} continue
            via via3 $sx($net) $y
        }
    }

    # ports
    foreach {net y w} $bars {
        label_port $net metal3 [expr {$width - 1.0}] [expr {$y - $w / 2.0}] $width [expr {$y + $w / 2.0}]
    }
    foreach {net y} [list iref $track1(iref) cmref $track2u(cmref) senp $track5(senp) \
            senn $track5(senn)] {
        rect metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        label_port $net metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    }

    # save the cell and its generated devices
    # a path given to save would rename the cell, so write from inside the folder
    file mkdir $out
    set here [pwd]
    cd $out
    foreach cell [concat $cells cf_opamp_bias] {
        load $cell
        save $cell
    }
    cd $here
    if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne "cf_opamp_bias"} {
        load $previous
    }
}

cf_bias::build
