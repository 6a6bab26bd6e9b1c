v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Third-order mode: C3 at M, C1 addition at A, second-order part of C2, each with its trim bank} -400 -640 0 0 0.4 0.4 {}
T {Typed out by xschem/cf_order.py, which is edited in its place} -400 -600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=mp}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=mn}
C {devices/iopin.sym} -400 -480 0 0 {name=p3 lab=ap}
C {devices/iopin.sym} -400 -440 0 0 {name=p4 lab=an}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=sump}
C {devices/iopin.sym} -400 -360 0 0 {name=p6 lab=sumn}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=cmref}
C {devices/ipin.sym} -400 -200 0 0 {name=p10 lab=order}
C {devices/ipin.sym} -400 -160 0 0 {name=p11 lab=t0}
C {devices/ipin.sym} -400 -120 0 0 {name=p12 lab=t1}
C {devices/ipin.sym} -400 -80 0 0 {name=p13 lab=t2}
C {devices/iopin.sym} -400 -40 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p15 lab=vss}

T {Mode decode} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=MPSEC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l1 lab=order}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l4 lab=second}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -520 0 0 {name=MNSEC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l5 lab=order}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l6 lab=second}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -620 0 0 {name=MPTHI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l9 lab=second}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l12 lab=third}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -520 0 0 {name=MNTHI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -520 0 0 {name=l13 lab=second}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l14 lab=third}
C {devices/lab_pin.sym} 220 -520 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l16 lab=vss}
T {order buffered. third and second
turn about 150 um of switch gate each.
Thick oxide throughout, since these
are static levels that must not leak
in sleep (0.02 nA at ff 85 C).} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -620 0 0 {name=MPAT30 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l17 lab=third}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 520 -620 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l20 lab=third0_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -620 0 0 {name=MPBT30 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l21 lab=t0}
C {devices/lab_pin.sym} 640 -650 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 640 -620 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l24 lab=third0_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -520 0 0 {name=MNAT30 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l25 lab=third}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l26 lab=third0_n}
C {devices/lab_pin.sym} 520 -520 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l28 lab=t30_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -420 0 0 {name=MNBT30 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l29 lab=t0}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l30 lab=t30_mid}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -620 0 0 {name=MPT30 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l33 lab=third0_n}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l36 lab=third0}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -520 0 0 {name=MNT30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -520 0 0 {name=l37 lab=third0_n}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l38 lab=third0}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -490 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPAS20 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l41 lab=second}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l44 lab=second0_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -300 0 0 {name=MPBS20 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l45 lab=t0}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l48 lab=second0_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MNAS20 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l49 lab=second}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l50 lab=second0_n}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l52 lab=s20_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MNBS20 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l53 lab=t0}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l54 lab=s20_mid}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPS20 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l57 lab=second0_n}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l60 lab=second0}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MNS20 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l61 lab=second0_n}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l62 lab=second0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -620 0 0 {name=MPAT31 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -620 0 0 {name=l65 lab=third}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l68 lab=third1_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -620 0 0 {name=MPBT31 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -620 0 0 {name=l69 lab=t1}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1140 -620 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l72 lab=third1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -520 0 0 {name=MNAT31 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l73 lab=third}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l74 lab=third1_n}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l76 lab=t31_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -420 0 0 {name=MNBT31 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l77 lab=t1}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l78 lab=t31_mid}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -620 0 0 {name=MPT31 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -620 0 0 {name=l81 lab=third1_n}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l84 lab=third1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -520 0 0 {name=MNT31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -520 0 0 {name=l85 lab=third1_n}
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l86 lab=third1}
C {devices/lab_pin.sym} 1320 -520 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 -490 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MPAS21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l89 lab=second}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l92 lab=second1_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -300 0 0 {name=MPBS21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l93 lab=t1}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l96 lab=second1_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MNAS21 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l97 lab=second}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l98 lab=second1_n}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l100 lab=s21_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MNBS21 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l101 lab=t1}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l102 lab=s21_mid}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MPS21 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l105 lab=second1_n}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l108 lab=second1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=MNS21 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l109 lab=second1_n}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l110 lab=second1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -620 0 0 {name=MPAT32 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l113 lab=third}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1520 -620 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1520 -590 0 1 {name=l116 lab=third2_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -620 0 0 {name=MPBT32 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -620 0 0 {name=l117 lab=t2}
C {devices/lab_pin.sym} 1640 -650 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1640 -620 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1640 -590 0 1 {name=l120 lab=third2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -520 0 0 {name=MNAT32 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l121 lab=third}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l122 lab=third2_n}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l124 lab=t32_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -420 0 0 {name=MNBT32 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -420 0 0 {name=l125 lab=t2}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l126 lab=t32_mid}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1520 -390 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -620 0 0 {name=MPT32 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -620 0 0 {name=l129 lab=third2_n}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l132 lab=third2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -520 0 0 {name=MNT32 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -520 0 0 {name=l133 lab=third2_n}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l134 lab=third2}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MPAS22 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l137 lab=second}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l140 lab=second2_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=MPBS22 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l141 lab=t2}
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l144 lab=second2_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MNAS22 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l145 lab=second}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l146 lab=second2_n}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l148 lab=s22_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=MNBS22 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l149 lab=t2}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l150 lab=s22_mid}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPS22 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l153 lab=second2_n}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l156 lab=second2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MNS22 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l157 lab=second2_n}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l158 lab=second2}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l160 lab=vss}
T {Bit k of a part is in when its mode is and trim bit k is set.
The NAND output holds the unused plates, the inverter's turns
the unit's switches on.} 500 -20 0 0 0.2 0.2 {}

T {C3, floating between M+ and M-} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C3A model=cap_cmim w=66.78e-6 l=66.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l161 lab=c3p}
C {devices/lab_pin.sym} 0 250 0 0 {name=l162 lab=c3n}
C {sg13g2_pr/cap_cmim.sym} 150 220 0 0 {name=C3B model=cap_cmim w=66.78e-6 l=66.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 190 0 0 {name=l163 lab=c3n}
C {devices/lab_pin.sym} 150 250 0 0 {name=l164 lab=c3p}
T {C3 fixed, two halves of 6.70 pF
flipped so that each side carries one
bottom plate: 13.40 pF, 0.80 of the
16.75 pF nominal. Each half stays under
the 5,625 um2 of one MIM device.} 0 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MC3P l=0.25u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 220 0 0 {name=l165 lab=third}
C {devices/lab_pin.sym} 420 190 0 1 {name=l166 lab=mp}
C {devices/lab_pin.sym} 420 220 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l168 lab=c3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MC3N l=0.25u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 0 {name=l169 lab=third}
C {devices/lab_pin.sym} 620 190 0 1 {name=l170 lab=mn}
C {devices/lab_pin.sym} 620 220 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l172 lab=c3n}
T {60 ohm at ss -20 C 1.14 V,
so the zero with C3 lies
near 100 MHz} 400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MK3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 220 0 0 {name=l173 lab=second}
C {devices/lab_pin.sym} 820 190 0 1 {name=l174 lab=c3p}
C {devices/lab_pin.sym} 820 220 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l176 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=MK3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 220 0 0 {name=l177 lab=second}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l178 lab=c3n}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l180 lab=cmref}
T {Holds the plates of an unused
C3 at cmref, the input common
mode, so the open switches see
no drain-source voltage. Held
at vss they leaked 1.6 uA from
the input at ff 85 C.} 800 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C3U0 model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l181 lab=c3p0}
C {devices/lab_pin.sym} 0 510 0 0 {name=l182 lab=c3n0}
C {sg13g2_pr/cap_cmim.sym} 120 480 0 0 {name=C3U1A model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 0 {name=l183 lab=c3p1}
C {devices/lab_pin.sym} 120 510 0 0 {name=l184 lab=c3n1}
C {sg13g2_pr/cap_cmim.sym} 240 480 0 0 {name=C3U1B model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l185 lab=c3n1}
C {devices/lab_pin.sym} 240 510 0 0 {name=l186 lab=c3p1}
C {sg13g2_pr/cap_cmim.sym} 360 480 0 0 {name=C3U2A model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 0 {name=l187 lab=c3p2}
C {devices/lab_pin.sym} 360 510 0 0 {name=l188 lab=c3n2}
C {sg13g2_pr/cap_cmim.sym} 480 480 0 0 {name=C3U2B model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l189 lab=c3n2}
C {devices/lab_pin.sym} 480 510 0 0 {name=l190 lab=c3p2}
C {sg13g2_pr/cap_cmim.sym} 600 480 0 0 {name=C3U2C model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 0 {name=l191 lab=c3p2}
C {devices/lab_pin.sym} 600 510 0 0 {name=l192 lab=c3n2}
C {sg13g2_pr/cap_cmim.sym} 720 480 0 0 {name=C3U2D model=cap_cmim w=26.90e-6 l=26.90e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l193 lab=c3n2}
C {devices/lab_pin.sym} 720 510 0 0 {name=l194 lab=c3p2}
T {Unit caps, 26.90 um square, 1.090 pF each, one step of
0.065 of the nominal C3. Bit k uses 2^k units, flipped in pairs.} 0 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MC3P0 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 480 0 0 {name=l195 lab=third0}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l196 lab=mp}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l198 lab=c3p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MC3N0 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l199 lab=third0}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l200 lab=mn}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l202 lab=c3n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=MK3P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l203 lab=third0_n}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l204 lab=c3p0}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l206 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MK3N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l207 lab=third0_n}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l208 lab=c3n0}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l210 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MC3P1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l211 lab=third1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l212 lab=mp}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l214 lab=c3p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MC3N1 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l215 lab=third1}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l216 lab=mn}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2020 510 0 1 {name=l218 lab=c3n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MK3P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l219 lab=third1_n}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l220 lab=c3p1}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2220 510 0 1 {name=l222 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 480 0 0 {name=MK3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l223 lab=third1_n}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l224 lab=c3n1}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l226 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=MC3P2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l227 lab=third2}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l228 lab=mp}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 2620 510 0 1 {name=l230 lab=c3p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MC3N2 l=0.25u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l231 lab=third2}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l232 lab=mn}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l234 lab=c3n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=MK3P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l235 lab=third2_n}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l236 lab=c3p2}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l238 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=MK3N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l239 lab=third2_n}
C {devices/lab_pin.sym} 3220 450 0 1 {name=l240 lab=c3n2}
C {devices/lab_pin.sym} 3220 480 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 3220 510 0 1 {name=l242 lab=cmref}
T {Switches in proportion to the fixed part's, the same zero} 1000 530 0 0 0.2 0.2 {}

T {C1's third-order addition, floating between A+ and A-} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=C1XA model=cap_cmim w=32.45e-6 l=32.45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 730 0 0 {name=l243 lab=c1p}
C {devices/lab_pin.sym} 0 790 0 0 {name=l244 lab=c1n}
C {sg13g2_pr/cap_cmim.sym} 150 760 0 0 {name=C1XB model=cap_cmim w=32.45e-6 l=32.45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 730 0 0 {name=l245 lab=c1n}
C {devices/lab_pin.sym} 150 790 0 0 {name=l246 lab=c1p}
T {Fixed, two halves of 1.58 pF flipped:
3.17 pF, 0.80 of the 3.96 pF nominal, which
takes C1 from 9.13 to 13.09 pF floating
for the biquad's Q near 1} 0 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=MC1P l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 760 0 0 {name=l247 lab=third}
C {devices/lab_pin.sym} 420 730 0 1 {name=l248 lab=ap}
C {devices/lab_pin.sym} 420 760 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 420 790 0 1 {name=l250 lab=c1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MC1N l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 760 0 0 {name=l251 lab=third}
C {devices/lab_pin.sym} 620 730 0 1 {name=l252 lab=an}
C {devices/lab_pin.sym} 620 760 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 620 790 0 1 {name=l254 lab=c1n}
T {250 ohm, the zero
with C1's addition
near 100 MHz} 400 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 760 0 0 {name=MK1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 760 0 0 {name=l255 lab=second}
C {devices/lab_pin.sym} 820 730 0 1 {name=l256 lab=c1p}
C {devices/lab_pin.sym} 820 760 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 820 790 0 1 {name=l258 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 760 0 0 {name=l259 lab=second}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l260 lab=c1n}
C {devices/lab_pin.sym} 1020 760 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1020 790 0 1 {name=l262 lab=cmref}
T {As MK3P} 800 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=C1XU0 model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 990 0 0 {name=l263 lab=c1p0}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l264 lab=c1n0}
C {sg13g2_pr/cap_cmim.sym} 120 1020 0 0 {name=C1XU1A model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 990 0 0 {name=l265 lab=c1p1}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l266 lab=c1n1}
C {sg13g2_pr/cap_cmim.sym} 240 1020 0 0 {name=C1XU1B model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 990 0 0 {name=l267 lab=c1n1}
C {devices/lab_pin.sym} 240 1050 0 0 {name=l268 lab=c1p1}
C {sg13g2_pr/cap_cmim.sym} 360 1020 0 0 {name=C1XU2A model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 990 0 0 {name=l269 lab=c1p2}
C {devices/lab_pin.sym} 360 1050 0 0 {name=l270 lab=c1n2}
C {sg13g2_pr/cap_cmim.sym} 480 1020 0 0 {name=C1XU2B model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 990 0 0 {name=l271 lab=c1n2}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l272 lab=c1p2}
C {sg13g2_pr/cap_cmim.sym} 600 1020 0 0 {name=C1XU2C model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 990 0 0 {name=l273 lab=c1p2}
C {devices/lab_pin.sym} 600 1050 0 0 {name=l274 lab=c1n2}
C {sg13g2_pr/cap_cmim.sym} 720 1020 0 0 {name=C1XU2D model=cap_cmim w=13.05e-6 l=13.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 990 0 0 {name=l275 lab=c1n2}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l276 lab=c1p2}
T {Unit caps, 13.05 um square, 0.258 pF each, one step of
0.065 of the nominal addition} 0 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MC1P0 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1020 0 0 {name=l277 lab=third0}
C {devices/lab_pin.sym} 1020 990 0 1 {name=l278 lab=ap}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l280 lab=c1p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MC1N0 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l281 lab=third0}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l282 lab=an}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l284 lab=c1n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=MK1P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1020 0 0 {name=l285 lab=third0_n}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l286 lab=c1p0}
C {devices/lab_pin.sym} 1420 1020 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l288 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1020 0 0 {name=MK1N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1020 0 0 {name=l289 lab=third0_n}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l290 lab=c1n0}
C {devices/lab_pin.sym} 1620 1020 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l292 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1020 0 0 {name=MC1P1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1020 0 0 {name=l293 lab=third1}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l294 lab=ap}
C {devices/lab_pin.sym} 1820 1020 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=l296 lab=c1p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1020 0 0 {name=MC1N1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1020 0 0 {name=l297 lab=third1}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l298 lab=an}
C {devices/lab_pin.sym} 2020 1020 0 1 {name=l299 lab=vss}
C {devices/lab_pin.sym} 2020 1050 0 1 {name=l300 lab=c1n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1020 0 0 {name=MK1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1020 0 0 {name=l301 lab=third1_n}
C {devices/lab_pin.sym} 2220 990 0 1 {name=l302 lab=c1p1}
C {devices/lab_pin.sym} 2220 1020 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2220 1050 0 1 {name=l304 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1020 0 0 {name=MK1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 1020 0 0 {name=l305 lab=third1_n}
C {devices/lab_pin.sym} 2420 990 0 1 {name=l306 lab=c1n1}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l308 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1020 0 0 {name=MC1P2 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1020 0 0 {name=l309 lab=third2}
C {devices/lab_pin.sym} 2620 990 0 1 {name=l310 lab=ap}
C {devices/lab_pin.sym} 2620 1020 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2620 1050 0 1 {name=l312 lab=c1p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1020 0 0 {name=MC1N2 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 1020 0 0 {name=l313 lab=third2}
C {devices/lab_pin.sym} 2820 990 0 1 {name=l314 lab=an}
C {devices/lab_pin.sym} 2820 1020 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2820 1050 0 1 {name=l316 lab=c1n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1020 0 0 {name=MK1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1020 0 0 {name=l317 lab=third2_n}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l318 lab=c1p2}
C {devices/lab_pin.sym} 3020 1020 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 3020 1050 0 1 {name=l320 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1020 0 0 {name=MK1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1020 0 0 {name=l321 lab=third2_n}
C {devices/lab_pin.sym} 3220 990 0 1 {name=l322 lab=c1n2}
C {devices/lab_pin.sym} 3220 1020 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 3220 1050 0 1 {name=l324 lab=cmref}

T {C2's second-order part, one per side, switched at the summing node} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C2SP model=cap_cmim w=34.43e-6 l=34.43e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l325 lab=c2p}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l326 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MC2P l=0.25u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l327 lab=second}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l328 lab=sump}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l329 lab=vss}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l330 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MT2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l331 lab=third}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l332 lab=outn}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l334 lab=c2p}
C {sg13g2_pr/cap_cmim.sym} 600 1300 0 0 {name=C2SUP0 model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l335 lab=c2p0}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l336 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 720 1300 0 0 {name=C2SUP1A model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l337 lab=c2p1}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l338 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 840 1300 0 0 {name=C2SUP1B model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l339 lab=c2p1}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l340 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=C2SUP2A model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 0 {name=l341 lab=c2p2}
C {devices/lab_pin.sym} 960 1330 0 0 {name=l342 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1080 1300 0 0 {name=C2SUP2B model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1270 0 0 {name=l343 lab=c2p2}
C {devices/lab_pin.sym} 1080 1330 0 0 {name=l344 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=C2SUP2C model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l345 lab=c2p2}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l346 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1320 1300 0 0 {name=C2SUP2D model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1270 0 0 {name=l347 lab=c2p2}
C {devices/lab_pin.sym} 1320 1330 0 0 {name=l348 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MC2P0 l=0.25u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l349 lab=second0}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l350 lab=sump}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l352 lab=c2p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MT2P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l353 lab=second0_n}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l354 lab=outn}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l356 lab=c2p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MC2P1 l=0.25u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l357 lab=second1}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l358 lab=sump}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l360 lab=c2p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MT2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l361 lab=second1_n}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l362 lab=outn}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l364 lab=c2p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MC2P2 l=0.25u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l365 lab=second2}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l366 lab=sump}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l368 lab=c2p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1300 0 0 {name=MT2P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1300 0 0 {name=l369 lab=second2_n}
C {devices/lab_pin.sym} 2620 1270 0 1 {name=l370 lab=outn}
C {devices/lab_pin.sym} 2620 1300 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 2620 1330 0 1 {name=l372 lab=c2p2}
T {Fixed, 1.78 pF, 0.80 of the 2.23 pF
nominal. With the third-order part in
cf_rcnet and cf_c2bank, C2 is 5.03 pF
in second order, which with C1 of
18.26 pF per side sets Q to 0.707 at
2 MHz on the op-amp as drawn.} 0 1350 0 0 0.2 0.2 {}
T {As cf_c2bank's
switches, the pole
near 420 MHz} 200 1350 0 0 0.2 0.2 {}
T {Shorts an unused
part to out} 400 1350 0 0 0.2 0.2 {}
T {Unit caps, 9.78 um square,
0.145 pF each, bottom plates
on the output} 600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1640 0 0 {name=C2SN model=cap_cmim w=34.43e-6 l=34.43e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l373 lab=c2n}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l374 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=MC2N l=0.25u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l375 lab=second}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l376 lab=sumn}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l377 lab=vss}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l378 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1640 0 0 {name=MT2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l379 lab=third}
C {devices/lab_pin.sym} 420 1610 0 1 {name=l380 lab=outp}
C {devices/lab_pin.sym} 420 1640 0 1 {name=l381 lab=vss}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l382 lab=c2n}
C {sg13g2_pr/cap_cmim.sym} 600 1640 0 0 {name=C2SUN0 model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1610 0 0 {name=l383 lab=c2n0}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l384 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 720 1640 0 0 {name=C2SUN1A model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1610 0 0 {name=l385 lab=c2n1}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l386 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 840 1640 0 0 {name=C2SUN1B model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1610 0 0 {name=l387 lab=c2n1}
C {devices/lab_pin.sym} 840 1670 0 0 {name=l388 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 960 1640 0 0 {name=C2SUN2A model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1610 0 0 {name=l389 lab=c2n2}
C {devices/lab_pin.sym} 960 1670 0 0 {name=l390 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1080 1640 0 0 {name=C2SUN2B model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1610 0 0 {name=l391 lab=c2n2}
C {devices/lab_pin.sym} 1080 1670 0 0 {name=l392 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 1640 0 0 {name=C2SUN2C model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1610 0 0 {name=l393 lab=c2n2}
C {devices/lab_pin.sym} 1200 1670 0 0 {name=l394 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1320 1640 0 0 {name=C2SUN2D model=cap_cmim w=9.78e-6 l=9.78e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1610 0 0 {name=l395 lab=c2n2}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l396 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1640 0 0 {name=MC2N0 l=0.25u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l397 lab=second0}
C {devices/lab_pin.sym} 1620 1610 0 1 {name=l398 lab=sumn}
C {devices/lab_pin.sym} 1620 1640 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l400 lab=c2n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1640 0 0 {name=MT2N0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1640 0 0 {name=l401 lab=second0_n}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l402 lab=outp}
C {devices/lab_pin.sym} 1820 1640 0 1 {name=l403 lab=vss}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l404 lab=c2n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1640 0 0 {name=MC2N1 l=0.25u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1640 0 0 {name=l405 lab=second1}
C {devices/lab_pin.sym} 2020 1610 0 1 {name=l406 lab=sumn}
C {devices/lab_pin.sym} 2020 1640 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 2020 1670 0 1 {name=l408 lab=c2n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1640 0 0 {name=MT2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1640 0 0 {name=l409 lab=second1_n}
C {devices/lab_pin.sym} 2220 1610 0 1 {name=l410 lab=outp}
C {devices/lab_pin.sym} 2220 1640 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 2220 1670 0 1 {name=l412 lab=c2n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1640 0 0 {name=MC2N2 l=0.25u w=5.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 1640 0 0 {name=l413 lab=second2}
C {devices/lab_pin.sym} 2420 1610 0 1 {name=l414 lab=sumn}
C {devices/lab_pin.sym} 2420 1640 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 2420 1670 0 1 {name=l416 lab=c2n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1640 0 0 {name=MT2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1640 0 0 {name=l417 lab=second2_n}
C {devices/lab_pin.sym} 2620 1610 0 1 {name=l418 lab=outp}
C {devices/lab_pin.sym} 2620 1640 0 1 {name=l419 lab=vss}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l420 lab=c2n2}
T {As the positive side} 0 1690 0 0 0.2 0.2 {}
