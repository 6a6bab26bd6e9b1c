v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cf_opamp: two-stage Miller OTA, CMFB, bias tree and power-down} -600 -400 0 0 0.6 0.6 {}
C {iopin.sym} -600 -200 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=pvss lab=vss}
C {ipin.sym} -600 -160 0 0 {name=pinp lab=inp}
C {ipin.sym} -600 -140 0 0 {name=pinn lab=inn}
C {opin.sym} -600 -120 0 0 {name=poutp lab=outp}
C {opin.sym} -600 -100 0 0 {name=poutn lab=outn}
C {ipin.sym} -600 -80 0 0 {name=psenp lab=senp}
C {ipin.sym} -600 -60 0 0 {name=psenn lab=senn}
C {ipin.sym} -600 -40 0 0 {name=pcmref lab=cmref}
C {opin.sym} -600 -20 0 0 {name=pstage1cm lab=stage1cm}
C {ipin.sym} -600 0 0 0 {name=ploadgate lab=loadgate}
C {ipin.sym} -600 20 0 0 {name=piref lab=iref}
C {ipin.sym} -600 40 0 0 {name=pen lab=en}
C {ipin.sym} -600 60 0 0 {name=pcmrst lab=cmrst}
T {Bias} 0 -90 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREFSW1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {iref switch: about 20 mV at 10 uA} 60 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MREFSW2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {second switch, so iref meets two off devices in sleep} 480 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MREFC w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cascode diode: short, sets ncas a Vgs above nbias} 900 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MREF w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reference diode: 4 um for matching to MMIR} 1320 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MMIR w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=nmirs}
C {lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {copy of MREF, same Vds through its cascode} 60 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MMIRC w=8u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 400 260 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 290 0 1 {name=l23 sig_type=std_logic lab=nmirs}
C {lab_pin.sym} 440 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode, as MREFC} 480 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPREF w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l25 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 260 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {PMOS unit: 10 uA, 1 um for matching} 900 300 0 0 0.25 0.25 {}
T {First stage} 0 610 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MTAIL w=500u l=1u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 700 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 730 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 700 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {25 units, 250 uA: Vdsat 0.13 V fits the 0.2 V left at ss, 1.14 V, -20 C} 60 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=MINP w=640u l=1.25u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 700 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 730 0 1 {name=l35 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 440 700 0 1 {name=l36 sig_type=std_logic lab=tail}
T {wide and long for flicker: corner below 80 kHz, 2.6 nV white} 480 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 700 0 0 {name=MINN w=640u l=1.25u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 700 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 730 0 1 {name=l39 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 860 700 0 1 {name=l40 sig_type=std_logic lab=tail}
T {as MINP} 900 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=MLOADP w=80u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l41 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1240 700 0 0 {name=l42 sig_type=std_logic lab=loadgate}
C {lab_pin.sym} 1280 730 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {long load: 4 um holds it to a quarter of the input flicker} 1320 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MLOADN w=80u l=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l45 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 960 0 0 {name=l46 sig_type=std_logic lab=loadgate}
C {lab_pin.sym} 20 990 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as MLOADP} 60 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 960 0 0 {name=MXP w=2.4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l49 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 400 960 0 0 {name=l50 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 440 990 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 960 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cross-coupled: gm about half the o1 conductance, +6 dB or more} 480 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=MXN w=2.4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l53 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 820 960 0 0 {name=l54 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 860 990 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 960 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as MXP} 900 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1260 960 0 0 {name=RCM1P w=0.5u l=290u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1260 930 0 1 {name=l57 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1260 990 0 1 {name=l58 sig_type=std_logic lab=stage1cm}
T {150 kohm: light load on o1, fast enough for start-up} 1320 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=RCM1N w=0.5u l=290u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1190 0 1 {name=l59 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 0 1250 0 1 {name=l60 sig_type=std_logic lab=stage1cm}
T {as RCM1P} 60 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 1220 0 0 {name=CCM1P w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 1190 0 1 {name=l61 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 420 1250 0 1 {name=l62 sig_type=std_logic lab=stage1cm}
T {1.2 pF: first-stage CM loop past 5 MHz} 480 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 1220 0 0 {name=CCM1N w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1190 0 1 {name=l63 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 840 1250 0 1 {name=l64 sig_type=std_logic lab=stage1cm}
T {as CCM1P} 900 1260 0 0 0.25 0.25 {}
T {Second stage} 0 1610 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MOUTNP w=96u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1700 0 0 {name=l66 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 1730 0 1 {name=l67 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 20 1700 0 1 {name=l68 sig_type=std_logic lab=vss}
T {2.4x the load W/L at half its L: 230 to 270 uA over corners} 60 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=MOUTNN w=96u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 1700 0 0 {name=l70 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 440 1730 0 1 {name=l71 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 440 1700 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as MOUTNP} 480 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=MOUTPP w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l73 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 820 1700 0 0 {name=l74 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 860 1730 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 1700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {short: small gate load on pgate2, 0.18 V Vdsat} 900 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1700 0 0 {name=MOUTPN w=100u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l77 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1240 1700 0 0 {name=l78 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 1280 1730 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 1700 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {as MOUTPP} 1320 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1960 0 0 {name=RZP w=2u l=8u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 1930 0 1 {name=l81 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 0 1990 0 1 {name=l82 sig_type=std_logic lab=millp}
T {1.04 kohm: zero past the output pole, 4 deg more margin at fast} 60 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 1960 0 0 {name=RZN w=2u l=8u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l83 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 420 1990 0 1 {name=l84 sig_type=std_logic lab=milln}
T {as RZP} 480 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 1960 0 0 {name=CCP1 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 1930 0 1 {name=l85 sig_type=std_logic lab=millp}
C {lab_pin.sym} 840 1990 0 1 {name=l86 sig_type=std_logic lab=outp}
T {4 units of 1.1 pF, 4.4 pF: GBW above 50 MHz at every corner} 900 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1960 0 0 {name=CCP2 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 1930 0 1 {name=l301 sig_type=std_logic lab=millp}
C {lab_pin.sym} 1260 1990 0 1 {name=l302 sig_type=std_logic lab=outp}
T {unit of CCP, bottom plate on outp} 1320 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2220 0 0 {name=CCP3 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2190 0 1 {name=l303 sig_type=std_logic lab=millp}
C {lab_pin.sym} 0 2250 0 1 {name=l304 sig_type=std_logic lab=outp}
T {unit of CCP} 60 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 2220 0 0 {name=CCP4 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 2190 0 1 {name=l305 sig_type=std_logic lab=millp}
C {lab_pin.sym} 420 2250 0 1 {name=l306 sig_type=std_logic lab=outp}
T {unit of CCP} 480 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 2220 0 0 {name=CCN1 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 2190 0 1 {name=l87 sig_type=std_logic lab=milln}
C {lab_pin.sym} 840 2250 0 1 {name=l88 sig_type=std_logic lab=outn}
T {as CCP1} 900 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2220 0 0 {name=CCN2 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1260 2190 0 1 {name=l307 sig_type=std_logic lab=milln}
C {lab_pin.sym} 1260 2250 0 1 {name=l308 sig_type=std_logic lab=outn}
T {unit of CCN} 1320 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2480 0 0 {name=CCN3 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2450 0 1 {name=l309 sig_type=std_logic lab=milln}
C {lab_pin.sym} 0 2510 0 1 {name=l310 sig_type=std_logic lab=outn}
T {unit of CCN} 60 2520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 2480 0 0 {name=CCN4 w=27u l=27u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 420 2450 0 1 {name=l311 sig_type=std_logic lab=milln}
C {lab_pin.sym} 420 2510 0 1 {name=l312 sig_type=std_logic lab=outn}
T {unit of CCN} 480 2520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2480 0 0 {name=MOUTFOOT w=80u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2450 0 1 {name=l313 sig_type=std_logic lab=vsso}
C {lab_pin.sym} 820 2480 0 0 {name=l314 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 2510 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2480 0 1 {name=l316 sig_type=std_logic lab=vss}
T {4 mV at 0.5 mA, second off device under MOUTNP and MOUTNN in sleep} 900 2520 0 0 0.25 0.25 {}
T {Common-mode feedback} 2000 -90 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RSENP w=0.5u l=193u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l89 sig_type=std_logic lab=senp}
C {lab_pin.sym} 2000 30 0 1 {name=l90 sig_type=std_logic lab=cms}
T {100 kohm: its lag with the pair gate settles in 0.1 us} 2060 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2420 0 0 0 {name=RSENN w=0.5u l=193u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l91 sig_type=std_logic lab=senn}
C {lab_pin.sym} 2420 30 0 1 {name=l92 sig_type=std_logic lab=cms}
T {as RSENP} 2480 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2840 0 0 0 {name=CSENP w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2840 -30 0 1 {name=l93 sig_type=std_logic lab=senp}
C {lab_pin.sym} 2840 30 0 1 {name=l94 sig_type=std_logic lab=cms}
T {0.6 pF: the pair together nine times the 0.13 pF gate on cms} 2900 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3260 0 0 0 {name=CSENN w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l95 sig_type=std_logic lab=senn}
C {lab_pin.sym} 3260 30 0 1 {name=l96 sig_type=std_logic lab=cms}
T {as CSENP} 3320 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=MCMTA w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l97 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1980 260 0 0 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 290 0 1 {name=l99 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 2020 260 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {one unit, 10 uA per side} 2060 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 260 0 0 {name=MCMTB w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 230 0 1 {name=l101 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2400 260 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2440 290 0 1 {name=l103 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 2440 260 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {as MCMTA} 2480 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2840 260 0 0 {name=RCMDEG w=1u l=100u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2840 230 0 1 {name=l105 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 2840 290 0 1 {name=l106 sig_type=std_logic lab=cmtb}
T {26 kohm: divides Gm by 3 at low frequency} 2900 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3260 260 0 0 {name=CCMDEG1 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3260 230 0 1 {name=l317 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 3260 290 0 1 {name=l318 sig_type=std_logic lab=cmtb}
T {4 units of 0.6 pF, 2.4 pF: lead between 2.5 and 7 MHz} 3320 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3680 260 0 0 {name=CCMDEG2 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3680 230 0 1 {name=l319 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 3680 290 0 1 {name=l320 sig_type=std_logic lab=cmtb}
T {unit of CCMDEG} 3740 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3680 520 0 0 {name=CCMDEG3 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3680 490 0 1 {name=l321 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 3680 550 0 1 {name=l322 sig_type=std_logic lab=cmtb}
T {unit of CCMDEG} 3740 560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3680 780 0 0 {name=CCMDEG4 w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3680 750 0 1 {name=l323 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 3680 810 0 1 {name=l324 sig_type=std_logic lab=cmtb}
T {unit of CCMDEG} 3740 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MCMA w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l109 sig_type=std_logic lab=cmta}
C {lab_pin.sym} 1980 520 0 0 {name=l110 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2020 550 0 1 {name=l111 sig_type=std_logic lab=cmda}
C {lab_pin.sym} 2020 520 0 1 {name=l112 sig_type=std_logic lab=cmta}
T {PMOS input for 0.45 V, weak inversion} 2060 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 520 0 0 {name=MCMB w=20u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 490 0 1 {name=l113 sig_type=std_logic lab=cmtb}
C {lab_pin.sym} 2400 520 0 0 {name=l114 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 2440 550 0 1 {name=l115 sig_type=std_logic lab=cmdb}
C {lab_pin.sym} 2440 520 0 1 {name=l116 sig_type=std_logic lab=cmtb}
T {as MCMA} 2480 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 520 0 0 {name=MCMNA w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 490 0 1 {name=l117 sig_type=std_logic lab=cmda}
C {lab_pin.sym} 2820 520 0 0 {name=l118 sig_type=std_logic lab=cmda}
C {lab_pin.sym} 2860 550 0 1 {name=l119 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2860 520 0 1 {name=l120 sig_type=std_logic lab=vss}
T {diode, 10 uA} 2900 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 520 0 0 {name=MCMNB w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 490 0 1 {name=l121 sig_type=std_logic lab=cmdb}
C {lab_pin.sym} 3240 520 0 0 {name=l122 sig_type=std_logic lab=cmdb}
C {lab_pin.sym} 3280 550 0 1 {name=l123 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 3280 520 0 1 {name=l124 sig_type=std_logic lab=vss}
T {as MCMNA} 3320 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=MCMNMA w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l125 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 1980 780 0 0 {name=l126 sig_type=std_logic lab=cmda}
C {lab_pin.sym} 2020 810 0 1 {name=l127 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2020 780 0 1 {name=l128 sig_type=std_logic lab=vss}
T {1:1 mirror, sinks from pgate2} 2060 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 780 0 0 {name=MCMNMB w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 750 0 1 {name=l129 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 2400 780 0 0 {name=l130 sig_type=std_logic lab=cmdb}
C {lab_pin.sym} 2440 810 0 1 {name=l131 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2440 780 0 1 {name=l132 sig_type=std_logic lab=vss}
T {1:1 mirror} 2480 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 780 0 0 {name=MCMPM w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 750 0 1 {name=l133 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 780 0 0 {name=l134 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 2860 810 0 1 {name=l135 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 2860 780 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {diode, 10 uA} 2900 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 780 0 0 {name=MCMPO w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 750 0 1 {name=l137 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 3240 780 0 0 {name=l138 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 3280 810 0 1 {name=l139 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 3280 780 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {1:1 mirror, sources into pgate2} 3320 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 1040 0 0 {name=RCMZP w=1u l=4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 1 {name=l141 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 2000 1070 0 1 {name=l142 sig_type=std_logic lab=cmzp}
T {1 kohm nulling resistor} 2060 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2420 1040 0 0 {name=RCMZN w=1u l=4u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=l143 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 2420 1070 0 1 {name=l144 sig_type=std_logic lab=cmzn}
T {as RCMZP} 2480 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2840 1040 0 0 {name=CCMZP w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2840 1010 0 1 {name=l145 sig_type=std_logic lab=cmzp}
C {lab_pin.sym} 2840 1070 0 1 {name=l146 sig_type=std_logic lab=outp}
T {0.38 pF CM Miller cap: CM loop at 8 to 11 MHz} 2900 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3260 1040 0 0 {name=CCMZN w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 3260 1010 0 1 {name=l147 sig_type=std_logic lab=cmzn}
C {lab_pin.sym} 3260 1070 0 1 {name=l148 sig_type=std_logic lab=outn}
T {as CCMZP, cancels at pgate2 for DM} 3320 1080 0 0 0.25 0.25 {}
T {Power-down} 2000 1610 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MHEAD w=400u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1700 0 0 {name=l150 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1730 0 1 {name=l151 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2020 1700 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {4 mV at 0.84 mA, second off device of every sleep path} 2060 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 1700 0 0 {name=MFOOT w=100u l=0.45u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1670 0 1 {name=l153 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2400 1700 0 0 {name=l154 sig_type=std_logic lab=en}
C {lab_pin.sym} 2440 1730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1700 0 1 {name=l156 sig_type=std_logic lab=vss}
T {thick oxide: 3 mV at the 60 uA of bias and CMFB} 2480 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1700 0 0 {name=MINVP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 1670 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1700 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 2860 1730 0 1 {name=l159 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2860 1700 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {small inverter, 2.4 ns into the MHEAD gate at ss} 2900 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1700 0 0 {name=MINVN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1670 0 1 {name=l161 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3240 1700 0 0 {name=l162 sig_type=std_logic lab=en}
C {lab_pin.sym} 3280 1730 0 1 {name=l163 sig_type=std_logic lab=invm}
C {lab_pin.sym} 3280 1700 0 1 {name=l164 sig_type=std_logic lab=vss}
T {stacked pull-down, two off devices in sleep} 3320 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1960 0 0 {name=MINVN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1930 0 1 {name=l165 sig_type=std_logic lab=invm}
C {lab_pin.sym} 1980 1960 0 0 {name=l166 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 1990 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1960 0 1 {name=l168 sig_type=std_logic lab=vss}
T {as MINVN1} 2060 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1960 0 0 {name=MCLNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1930 0 1 {name=l169 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2400 1960 0 0 {name=l170 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2440 1990 0 1 {name=l171 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2440 1960 0 1 {name=l172 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 2480 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1960 0 0 {name=MCLNC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1930 0 1 {name=l173 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2820 1960 0 0 {name=l174 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2860 1990 0 1 {name=l175 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2860 1960 0 1 {name=l176 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 2900 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1960 0 0 {name=MCLLG w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1930 0 1 {name=l177 sig_type=std_logic lab=loadgate}
C {lab_pin.sym} 3240 1960 0 0 {name=l178 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3280 1990 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 1960 0 1 {name=l180 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 3320 2000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2220 0 0 {name=MCLO1P w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2190 0 1 {name=l181 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1980 2220 0 0 {name=l182 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 2250 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2220 0 1 {name=l184 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 2060 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 2220 0 0 {name=MCLO1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 2190 0 1 {name=l185 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2400 2220 0 0 {name=l186 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2440 2250 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2220 0 1 {name=l188 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 2480 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2220 0 0 {name=MCLDA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 2190 0 1 {name=l189 sig_type=std_logic lab=cmda}
C {lab_pin.sym} 2820 2220 0 0 {name=l190 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2860 2250 0 1 {name=l191 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 2860 2220 0 1 {name=l192 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 2900 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 2220 0 0 {name=MCLDB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 2190 0 1 {name=l193 sig_type=std_logic lab=cmdb}
C {lab_pin.sym} 3240 2220 0 0 {name=l194 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3280 2250 0 1 {name=l195 sig_type=std_logic lab=vssb}
C {lab_pin.sym} 3280 2220 0 1 {name=l196 sig_type=std_logic lab=vss}
T {gate clamp, minimum} 3320 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2480 0 0 {name=MCLPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2450 0 1 {name=l197 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1980 2480 0 0 {name=l198 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 2510 0 1 {name=l199 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 2480 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {gate clamp, minimum} 2060 2520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 2480 0 0 {name=MCLPM w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 2450 0 1 {name=l201 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2400 2480 0 0 {name=l202 sig_type=std_logic lab=en}
C {lab_pin.sym} 2440 2510 0 1 {name=l203 sig_type=std_logic lab=cmpm}
C {lab_pin.sym} 2440 2480 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {gate clamp, minimum} 2480 2520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 2480 0 0 {name=MCLPG w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 2450 0 1 {name=l205 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2820 2480 0 0 {name=l206 sig_type=std_logic lab=en}
C {lab_pin.sym} 2860 2510 0 1 {name=l207 sig_type=std_logic lab=pgate2}
C {lab_pin.sym} 2860 2480 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {gate clamp, minimum} 2900 2520 0 0 0.25 0.25 {}
T {Reset} 2000 2710 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MRSTO w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 1 {name=l209 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 2800 0 0 {name=l210 sig_type=std_logic lab=cmrst}
C {lab_pin.sym} 2020 2830 0 1 {name=l211 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 2800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {200 ohm at tt, 420 ohm at ss, small against R2} 2060 2840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 2800 0 0 {name=MRSTI w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 2770 0 1 {name=l213 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2400 2800 0 0 {name=l214 sig_type=std_logic lab=cmrst}
C {lab_pin.sym} 2440 2830 0 1 {name=l215 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2440 2800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as MRSTO} 2480 2840 0 0 0.25 0.25 {}
