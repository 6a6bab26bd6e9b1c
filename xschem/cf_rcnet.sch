v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rauch network, fixed parts of C1 and C2, input CM sense} -400 -480 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -340 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -300 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=ap}
C {devices/iopin.sym} -400 -220 0 0 {name=p4 lab=an}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=sump}
C {devices/iopin.sym} -400 -140 0 0 {name=p6 lab=sumn}
C {devices/iopin.sym} -400 -100 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=outn}
C {devices/opin.sym} -400 -20 0 0 {name=p9 lab=cmref}
C {devices/iopin.sym} -400 20 0 0 {name=p10 lab=vss}

T {Positive half} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1P w=2u l=78.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=ap}
T {R1, 10.15 kohm. The cmref load turns the
1 kohm source into 0.99 kohm and a loss
k = 0.990, so R1 is k R2 less 0.99 kohm
and the gain is 0 dB. 2 um wide, so width
error and contacts stay under 0.7%.} 20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2P w=2u l=86.815u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 lab=outn}
T {R2, 11.25 kohm = 1/(2 Q w0 C2)
at 2.00 MHz and C2 of 5 pF, before
the C1/C2 predistortion} 320 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R3P w=2u l=43.055u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l5 lab=ap}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l6 lab=sump}
T {R3, 5.60 kohm = R2 k/(1 + k). With
C1/C2 = 2 (1 + 1/k) = 4.02, Q peaks at
0.707 over R3/R2, so ratio errors
leave it there. C1/C2 is drawn at 3.72
because the op-amp's finite GBW lifts
Q from 0.707 to 0.735.} 620 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C2P model=cap_cmim w=51.74e-6 l=51.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l7 lab=sump}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l8 lab=outn}
T {C2 fixed, 4.02 pF, 0.80 of the 5.03 pF
nominal. Bottom plate on the output.} 920 -250 0 0 0.2 0.2 {}

T {Negative half} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1N w=2u l=78.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 0 30 0 0 {name=l10 lab=an}
T {R1, as R1P} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2N w=2u l=86.815u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l11 lab=an}
C {devices/lab_pin.sym} 300 30 0 0 {name=l12 lab=outp}
T {R2, as R2P} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3N w=2u l=43.055u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=an}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=sumn}
T {R3, as R3P} 620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2N model=cap_cmim w=51.74e-6 l=51.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=sumn}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=outp}
T {C2 fixed, as C2P} 920 50 0 0 0.2 0.2 {}

T {C1 fixed and CM sense} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1A model=cap_cmim w=49.82e-6 l=49.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=ap}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=an}
T {C1 fixed, half, 3.73 pF. The pair gives
7.46 pF between A+ and A-, which with
56 fF of parasitics per side is 0.80 of the
9.36 pF nominal (18.72 pF per side).} 20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1B model=cap_cmim w=49.82e-6 l=49.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l19 lab=an}
C {devices/lab_pin.sym} 300 330 0 0 {name=l20 lab=ap}
T {C1 fixed, other half, flipped so that
each side carries one bottom plate} 320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RCP w=0.5u l=196.645u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l21 lab=inp}
C {devices/lab_pin.sym} 600 330 0 0 {name=l22 lab=cmref}
T {CM sense, 100.0 kohm. Narrow to keep
it short. R1, R3 and C1 absorb its
1% load on the input.} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RCN w=0.5u l=196.645u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 900 330 0 0 {name=l24 lab=cmref}
T {CM sense, as RCP} 920 350 0 0 0.2 0.2 {}

T {Estimated wire loads} 0 480 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 600 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 120 600 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 120 570 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 120 630 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 240 600 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 240 570 0 0 {name=l29 lab=ap}
C {devices/lab_pin.sym} 240 630 0 0 {name=l30 lab=vss}
C {devices/capa.sym} 360 600 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 360 570 0 0 {name=l31 lab=an}
C {devices/lab_pin.sym} 360 630 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 480 600 0 0 {name=CW5 m=1 value=3f}
C {devices/lab_pin.sym} 480 570 0 0 {name=l33 lab=sump}
C {devices/lab_pin.sym} 480 630 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 600 600 0 0 {name=CW6 m=1 value=3f}
C {devices/lab_pin.sym} 600 570 0 0 {name=l35 lab=sumn}
C {devices/lab_pin.sym} 600 630 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 720 600 0 0 {name=CW7 m=1 value=5f}
C {devices/lab_pin.sym} 720 570 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 720 630 0 0 {name=l38 lab=vss}
C {devices/capa.sym} 840 600 0 0 {name=CW8 m=1 value=5f}
C {devices/lab_pin.sym} 840 570 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 840 630 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 960 600 0 0 {name=CW9 m=1 value=2f}
C {devices/lab_pin.sym} 960 570 0 0 {name=l41 lab=cmref}
C {devices/lab_pin.sym} 960 630 0 0 {name=l42 lab=vss}
T {Summing nodes kept short, A and output runs are longer} 0 660 0 0 0.2 0.2 {}
