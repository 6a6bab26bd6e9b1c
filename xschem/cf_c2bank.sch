v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2 trim, one side, switched at the summing node} -500 -720 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=sum}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=out}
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

T {Units and switches} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C0 model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l25 lab=plate0}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l26 lab=out}
C {sg13g2_pr/cap_cmim.sym} 150 -200 0 0 {name=C1A model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -230 0 0 {name=l27 lab=plate1}
C {devices/lab_pin.sym} 150 -170 0 0 {name=l28 lab=out}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=C1B model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -230 0 0 {name=l29 lab=plate1}
C {devices/lab_pin.sym} 250 -170 0 0 {name=l30 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2A model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l31 lab=plate2}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l32 lab=out}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C2B model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l33 lab=plate2}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l34 lab=out}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C2C model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l35 lab=plate2}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l36 lab=out}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=C2D model=cap_cmim w=10.95e-6 l=10.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l37 lab=plate2}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l38 lab=out}
T {Unit caps C0 to C2D, 10.95 um square, 0.182 pF each,
one step of 0.065 of the 2.80 pF nominal of C2's
third-order part, which is in every mode. Bit k uses 2^k
identical units. Bottom plates on the output, where
their parasitic is only op-amp load.} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=M0 l=0.25u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l39 lab=t0}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l40 lab=plate0}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l42 lab=sum}
T {At 0.45 V with 1.14 V on the gate,
ss -20 C, L of 0.25 um gives the
lowest on-resistance (shorter L has
a higher threshold). 2 kohm, a pole
at 420 MHz with one unit. Its
parasitics sit on sum or out, never
across C2.} 1020 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -220 0 0 {name=M1 l=0.25u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l43 lab=t1}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l44 lab=plate1}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l46 lab=sum}
T {Twice M0 for two units,
same pole} 1320 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=M2 l=0.25u w=6.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l47 lab=t2}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l48 lab=plate2}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l50 lab=sum}
T {Four times M0 for four
units, same pole} 1620 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 20 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 20 0 0 {name=l51 lab=t0_n}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l52 lab=out}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l54 lab=plate0}
T {Shorts an unused unit to out.
Near minimum: the unit cap itself
keeps the plate on out in AC.} 1020 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 20 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l55 lab=t1_n}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l56 lab=out}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l58 lab=plate1}
T {As MS0} 1320 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 20 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 20 0 0 {name=l59 lab=t2_n}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l60 lab=out}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l62 lab=plate2}
T {As MS0} 1620 70 0 0 0.2 0.2 {}

