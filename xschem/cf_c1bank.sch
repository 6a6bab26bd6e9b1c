v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 trim, grounded halves on A+ and A-} -500 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=an}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -500 -440 0 0 {name=p5 lab=t2}
C {devices/iopin.sym} -500 -400 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 -360 0 0 {name=p7 lab=vss}

T {Inverted bits} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MPI0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l1 lab=t0}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l4 lab=t0_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=MNI0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l5 lab=t0}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l6 lab=t0_n}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 lab=vss}
T {Thick oxide, minimum size. A static
level, and it leaks 0.02 nA at ff 85 C
where a thin-oxide one leaks 1.5 nA.} 20 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -580 0 0 {name=MPI1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l9 lab=t1}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l12 lab=t1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -480 0 0 {name=MNI1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l13 lab=t1}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=t1_n}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l16 lab=vss}
T {As MPI0, MNI0} 320 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -580 0 0 {name=MPI2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l17 lab=t2}
C {devices/lab_pin.sym} 620 -610 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l20 lab=t2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -480 0 0 {name=MNI2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l21 lab=t2}
C {devices/lab_pin.sym} 620 -510 0 1 {name=l22 lab=t2_n}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 lab=vss}
T {As MPI0, MNI0} 620 -430 0 0 0.2 0.2 {}

T {A+ side} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP0 model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l25 lab=ap}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l26 lab=plate_p0}
C {sg13g2_pr/cap_cmim.sym} 150 -200 0 0 {name=CP1A model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -230 0 0 {name=l27 lab=ap}
C {devices/lab_pin.sym} 150 -170 0 0 {name=l28 lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CP1B model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l29 lab=ap}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l30 lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CP2A model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l31 lab=ap}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l32 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CP2B model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l33 lab=ap}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l34 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CP2C model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l35 lab=ap}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l36 lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CP2D model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l37 lab=ap}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l38 lab=plate_p2}
T {Unit caps CP0 to CP2D, 28.08 um square, 1.187 pF each.
A unit is one step per side, 0.065 of the 18.26 pF nominal,
and the 3 fF that its plate leaves on A when the bit is off
is part of that. Bit k uses 2^k identical units.} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=MP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l39 lab=t0}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l40 lab=plate_p0}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l42 lab=vss}
T {Plate to VSS. 310 ohm at ss -20 C
1.14 V, a pole at 390 MHz with one
unit. Shortest L leaks least when
off (0.9 nA/um, ff 85 C).} 1020 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l43 lab=t1}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l44 lab=plate_p1}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l46 lab=vss}
T {Twice MP0 for two units,
same pole} 1320 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l47 lab=t2}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l48 lab=plate_p2}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l50 lab=vss}
T {Four times MP0 for four
units, same pole} 1620 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l51 lab=t0_n}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l52 lab=ap}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l54 lab=plate_p0}
T {Holds an unused plate at A. Near
minimum: the unit cap itself keeps
the plate on A in AC.} 1020 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l55 lab=t1_n}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l56 lab=ap}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l58 lab=plate_p1}
T {As MSP0} 1320 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -20 0 0 {name=l59 lab=t2_n}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l60 lab=ap}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l62 lab=plate_p2}
T {As MSP0} 1620 30 0 0 0.2 0.2 {}

T {A- side} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CN0 model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l63 lab=an}
C {devices/lab_pin.sym} 0 270 0 0 {name=l64 lab=plate_n0}
C {sg13g2_pr/cap_cmim.sym} 150 240 0 0 {name=CN1A model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 210 0 0 {name=l65 lab=an}
C {devices/lab_pin.sym} 150 270 0 0 {name=l66 lab=plate_n1}
C {sg13g2_pr/cap_cmim.sym} 250 240 0 0 {name=CN1B model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 210 0 0 {name=l67 lab=an}
C {devices/lab_pin.sym} 250 270 0 0 {name=l68 lab=plate_n1}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=CN2A model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 210 0 0 {name=l69 lab=an}
C {devices/lab_pin.sym} 400 270 0 0 {name=l70 lab=plate_n2}
C {sg13g2_pr/cap_cmim.sym} 500 240 0 0 {name=CN2B model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l71 lab=an}
C {devices/lab_pin.sym} 500 270 0 0 {name=l72 lab=plate_n2}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=CN2C model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 210 0 0 {name=l73 lab=an}
C {devices/lab_pin.sym} 600 270 0 0 {name=l74 lab=plate_n2}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=CN2D model=cap_cmim w=28.08e-6 l=28.08e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 0 {name=l75 lab=an}
C {devices/lab_pin.sym} 700 270 0 0 {name=l76 lab=plate_n2}
T {Unit caps CN0 to CN2D, as CP0} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 220 0 0 {name=l77 lab=t0}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l78 lab=plate_n0}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l80 lab=vss}
T {As MP0} 1020 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l81 lab=t1}
C {devices/lab_pin.sym} 1320 190 0 1 {name=l82 lab=plate_n1}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l84 lab=vss}
T {As MP1} 1320 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l85 lab=t2}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l86 lab=plate_n2}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l88 lab=vss}
T {As MP2} 1620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l89 lab=t0_n}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l90 lab=an}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l92 lab=plate_n0}
T {As MSP0} 1020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l93 lab=t1_n}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l94 lab=an}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l96 lab=plate_n1}
T {As MSP0} 1320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l97 lab=t2_n}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l98 lab=an}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l100 lab=plate_n2}
T {As MSP0} 1620 450 0 0 0.2 0.2 {}

