v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rauch network with R1 tapped at M, bw strings, fixed parts of C1 and C2, input CM sense} -400 -640 0 0 0.4 0.4 {}
T {Typed out by xschem/cf_rcnet.py, which is edited in its place} -400 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=ap}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=an}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=mp}
C {devices/iopin.sym} -400 -360 0 0 {name=p6 lab=mn}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=sump}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=sumn}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=outp}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=outn}
C {devices/opin.sym} -400 -160 0 0 {name=p11 lab=cmref}
C {devices/ipin.sym} -400 -120 0 0 {name=p12 lab=bw}
C {devices/iopin.sym} -400 -80 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p14 lab=vss}


T {Positive half} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1A1P w=2u l=70.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=mp}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1B1P w=2u l=93.37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l3 lab=mp}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l4 lab=ap}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1A2P w=2u l=57.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l6 lab=mp2}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R1B2P w=2u l=93.37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l7 lab=mp2}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l8 lab=r1endp}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=R2AP w=2u l=173.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l9 lab=ap}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l10 lab=outn}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=R2BP w=2u l=173.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l11 lab=r2endp}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l12 lab=outn}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R3AP w=2u l=86.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l13 lab=ap}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l14 lab=sump}
C {sg13g2_pr/rppd.sym} 1400 -300 0 0 {name=R3BP w=2u l=86.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l15 lab=ap}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l16 lab=r3endp}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C2P model=cap_cmim w=38.57e-6 l=38.57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -330 0 0 {name=l17 lab=sump}
C {devices/lab_pin.sym} 1600 -270 0 0 {name=l18 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MR1MP l=0.25u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l19 lab=full}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l20 lab=mp}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l22 lab=mp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MR1AP l=0.25u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l23 lab=full}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l24 lab=ap}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l26 lab=r1endp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MR2P l=0.25u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l27 lab=full}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l28 lab=ap}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l30 lab=r2endp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MR3P l=0.25u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l31 lab=full}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l32 lab=sump}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l34 lab=r3endp}
T {R1a, the first of two
strings, 9.19 kohm. With
bw set it alone stands
with the 0.99 kohm source,
2 (R1a + 0.99 k).} 0 -250 0 0 0.2 0.2 {}
T {R1b, 12.10 kohm. The
split at M near 40% of
R1 keeps C3 smallest.} 200 -250 0 0 0.2 0.2 {}
T {Second R1a string,
7.40 kohm, so that both
give 4.10 kohm} 400 -250 0 0 0.2 0.2 {}
T {Second R1b string,
12.10 kohm, cut at A} 600 -250 0 0 0.2 0.2 {}
T {R2, two 22.5 kohm
strings, 11.25 kohm
with both in, 1/(2 Q w0
C2) at 2.00 MHz and
C2 of 5 pF} 800 -250 0 0 0.2 0.2 {}
T {Second R2 string,
cut at A} 1000 -250 0 0 0.2 0.2 {}
T {R3, two 11.2 kohm
strings, 5.60 kohm
with both in. R2 k/(1 + k)
with k = 0.990, where Q
peaks at 0.707 over
R3/R2, so ratio errors
leave it there.} 1200 -250 0 0 0.2 0.2 {}
T {Second R3 string,
cut at the summing
node} 1400 -250 0 0 0.2 0.2 {}
T {C2 fixed, third-order part,
2.24 pF, 0.80 of the 2.80 pF
nominal. Bottom plate on the
output. cf_order adds the
second-order part.} 1600 -250 0 0 0.2 0.2 {}
T {Joins the second
tap to M. 19 ohm at ss
-20 C 1.14 V, 0.1% of
its string, because M
carries half the output
swing and Ron is
nonlinear there.} 1800 -250 0 0 0.2 0.2 {}
T {60 ohm, 0.5% of its
string. 10 um fingers
avoid the narrow-width
loss, L 0.25 um has the
lowest threshold.} 2000 -250 0 0 0.2 0.2 {}
T {100 ohm, 0.45%
of its string} 2200 -250 0 0 0.2 0.2 {}
T {50 ohm, 0.45% of
its string. At the
summing node, where
the swing is least.} 2400 -250 0 0 0.2 0.2 {}

T {Negative half} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1A1N w=2u l=70.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 0 130 0 0 {name=l36 lab=mn}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1B1N w=2u l=93.37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 70 0 0 {name=l37 lab=mn}
C {devices/lab_pin.sym} 200 130 0 0 {name=l38 lab=an}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R1A2N w=2u l=57.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 400 130 0 0 {name=l40 lab=mn2}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R1B2N w=2u l=93.37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l41 lab=mn2}
C {devices/lab_pin.sym} 600 130 0 0 {name=l42 lab=r1endn}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R2AN w=2u l=173.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l43 lab=an}
C {devices/lab_pin.sym} 800 130 0 0 {name=l44 lab=outp}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R2BN w=2u l=173.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l45 lab=r2endn}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l46 lab=outp}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R3AN w=2u l=86.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l47 lab=an}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l48 lab=sumn}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=R3BN w=2u l=86.40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l49 lab=an}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l50 lab=r3endn}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C2N model=cap_cmim w=38.57e-6 l=38.57e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l51 lab=sumn}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l52 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MR1MN l=0.25u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l53 lab=full}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l54 lab=mn}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l56 lab=mn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MR1AN l=0.25u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l57 lab=full}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l58 lab=an}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l60 lab=r1endn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MR2N l=0.25u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l61 lab=full}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l62 lab=an}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l64 lab=r2endn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MR3N l=0.25u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l65 lab=full}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l66 lab=sumn}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l68 lab=r3endn}
T {As the positive half} 0 150 0 0 0.2 0.2 {}

T {C1 fixed and CM sense} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=C1A model=cap_cmim w=49.16e-6 l=49.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 510 0 0 {name=l69 lab=ap}
C {devices/lab_pin.sym} 0 570 0 0 {name=l70 lab=an}
T {C1 fixed, half, 3.63 pF. The pair gives
7.27 pF between A+ and A-, which with
about 0.1 pF of switch and wire parasitics
per side is 0.80 of the 9.13 pF nominal
(18.26 pF per side).} 20 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 540 0 0 {name=C1B model=cap_cmim w=49.16e-6 l=49.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 510 0 0 {name=l71 lab=an}
C {devices/lab_pin.sym} 400 570 0 0 {name=l72 lab=ap}
T {C1 fixed, other half, flipped so that
each side carries one bottom plate} 420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 540 0 0 {name=RCP w=0.5u l=196.645u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 510 0 0 {name=l73 lab=inp}
C {devices/lab_pin.sym} 800 570 0 0 {name=l74 lab=cmref}
T {CM sense, 100.0 kohm. Narrow to keep
it short. R1, R3 and C1 absorb its
1% load on the input.} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 540 0 0 {name=RCN w=0.5u l=196.645u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l75 lab=inn}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l76 lab=cmref}
T {CM sense, as RCP} 1220 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 540 0 0 {name=C1WA model=cap_cmim w=12.03e-6 l=12.03e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l77 lab=w1p}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l78 lab=w1n}
C {sg13g2_pr/cap_cmim.sym} 1800 540 0 0 {name=C1WB model=cap_cmim w=12.03e-6 l=12.03e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 510 0 0 {name=l79 lab=w1n}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l80 lab=w1p}
T {C1's 1 MHz addition, two halves of
0.22 pF flipped, 4.8% of the nominal
C1. The op-amp lifts Q less at 1 MHz,
so bw adds C1 to keep Q at 0.707 in
both bandwidths. It is smaller than the
5.8% that the op-amp alone asks for,
because CS lowers the loop bandwidth
and lifts Q by 0.5%. Not trimmed, since
its share moves Q by only 0.5% over
the codes.} 1600 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 540 0 0 {name=MW1P l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 540 0 0 {name=l81 lab=wide}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l82 lab=ap}
C {devices/lab_pin.sym} 2020 540 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l84 lab=w1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=MW1N l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l85 lab=wide}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l86 lab=an}
C {devices/lab_pin.sym} 2220 540 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l88 lab=w1n}
T {1.5 kohm, the zero near
100 MHz} 2000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MKWP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l89 lab=full}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l90 lab=w1p}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l92 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 540 0 0 {name=MKWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l93 lab=full}
C {devices/lab_pin.sym} 2620 510 0 1 {name=l94 lab=w1n}
C {devices/lab_pin.sym} 2620 540 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l96 lab=cmref}
T {Holds the plates at
cmref in the 2 MHz
modes, as in cf_order} 2400 590 0 0 0.2 0.2 {}

T {String switch drive} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPF l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l97 lab=bw}
C {devices/lab_pin.sym} 20 770 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l100 lab=full}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l101 lab=bw}
C {devices/lab_pin.sym} 20 870 0 1 {name=l102 lab=full}
C {devices/lab_pin.sym} 20 900 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l104 lab=vss}
T {full is high in the 2 MHz modes. Thick oxide,
since it is a static level that leaks 0.02 nA
at ff 85 C, and 2 um to turn 600 um of
switch gate within 200 ns} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPW l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 0 {name=l105 lab=full}
C {devices/lab_pin.sym} 620 770 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l108 lab=wide}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MNW l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 900 0 0 {name=l109 lab=full}
C {devices/lab_pin.sym} 620 870 0 1 {name=l110 lab=wide}
C {devices/lab_pin.sym} 620 900 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 620 930 0 1 {name=l112 lab=vss}
T {wide is bw, buffered} 640 950 0 0 0.2 0.2 {}

T {Estimated wire loads} 0 1060 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1180 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l113 lab=inp}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 120 1180 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l115 lab=inn}
C {devices/lab_pin.sym} 120 1210 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 240 1180 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 240 1150 0 0 {name=l117 lab=ap}
C {devices/lab_pin.sym} 240 1210 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 360 1180 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l119 lab=an}
C {devices/lab_pin.sym} 360 1210 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 480 1180 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l121 lab=mp}
C {devices/lab_pin.sym} 480 1210 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 600 1180 0 0 {name=CW6 m=1 value=3f}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l123 lab=mn}
C {devices/lab_pin.sym} 600 1210 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 720 1180 0 0 {name=CW7 m=1 value=3f}
C {devices/lab_pin.sym} 720 1150 0 0 {name=l125 lab=sump}
C {devices/lab_pin.sym} 720 1210 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 840 1180 0 0 {name=CW8 m=1 value=3f}
C {devices/lab_pin.sym} 840 1150 0 0 {name=l127 lab=sumn}
C {devices/lab_pin.sym} 840 1210 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 960 1180 0 0 {name=CW9 m=1 value=5f}
C {devices/lab_pin.sym} 960 1150 0 0 {name=l129 lab=outp}
C {devices/lab_pin.sym} 960 1210 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1080 1180 0 0 {name=CW10 m=1 value=5f}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l131 lab=outn}
C {devices/lab_pin.sym} 1080 1210 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 1200 1180 0 0 {name=CW11 m=1 value=2f}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l133 lab=cmref}
C {devices/lab_pin.sym} 1200 1210 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 1320 1180 0 0 {name=CW12 m=1 value=2f}
C {devices/lab_pin.sym} 1320 1150 0 0 {name=l135 lab=mp2}
C {devices/lab_pin.sym} 1320 1210 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1440 1180 0 0 {name=CW13 m=1 value=2f}
C {devices/lab_pin.sym} 1440 1150 0 0 {name=l137 lab=mn2}
C {devices/lab_pin.sym} 1440 1210 0 0 {name=l138 lab=vss}
T {Summing nodes kept short, A and output runs are longer} 0 1240 0 0 0.2 0.2 {}

T {Summing-node capacitor for the 1 MHz modes} 0 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=CSA model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l139 lab=wsp}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l140 lab=wsn}
C {sg13g2_pr/cap_cmim.sym} 200 1460 0 0 {name=CSB model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l141 lab=wsn}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l142 lab=wsp}
T {Two halves of 0.60 pF flipped, 1.2 pF
between the summing nodes, so 2.4 pF per
side for the differential loop. With R3
doubled the loop crossed near 34 MHz with
little lead from R3. CS lowers the feedback
factor from 0.47 to 0.39 and the crossover
to about 28 MHz at tt, which puts pm_dm of
the 1 MHz modes above the default's at
every corner. It sits at a virtual ground,
so the ideal response is unchanged.} 0 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=MSP l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1460 0 0 {name=l143 lab=wide}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l144 lab=sump}
C {devices/lab_pin.sym} 620 1460 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l146 lab=wsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1460 0 0 {name=MSN l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1460 0 0 {name=l147 lab=wide}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l148 lab=sumn}
C {devices/lab_pin.sym} 820 1460 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 820 1490 0 1 {name=l150 lab=wsn}
T {1.2 kohm at tt, 1.9 kohm
at ss -20 C 1.14 V. Narrow
on purpose, because its zero
with CS (near 55 MHz at tt)
gives the loop about 3 degrees
of lead at the crossover. A
wide switch puts the zero far
above it and loses that.} 600 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=MKSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1460 0 0 {name=l151 lab=full}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l152 lab=wsp}
C {devices/lab_pin.sym} 1020 1460 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1020 1490 0 1 {name=l154 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MKSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1460 0 0 {name=l155 lab=full}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l156 lab=wsn}
C {devices/lab_pin.sym} 1220 1460 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l158 lab=cmref}
T {Minimum size. Holds the
plates at cmref in the 2 MHz
modes, so the summing nodes
see only the off switches'
junctions} 1000 1510 0 0 0.2 0.2 {}
