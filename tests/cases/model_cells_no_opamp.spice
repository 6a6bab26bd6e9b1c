* Ideal stand-ins for the cells of cf_filter, without the op-amp
* half circuit, bw low: R1a 4.1k, R1b 6.1k, R2 11.3k, R3 5.6k
* half circuit, bw high: R1a 9.3k, R1b 12.1k, R2 22.7k, R3 11.1k
* input load 100k per side to cmref
* C1 14.8p + 1.2p/code, order high adds 6.5p + 0.53p/code
* C2 2.3p + 0.19p/code, order low adds 1.7p + 0.14p/code
* C3 27.5p + 2.24p/code with order high, none with order low
* C1, its addition and C3 are floating at code 0 and grounded per side in
* their steps. The switches are conductances of 10 S or 1 pS set by their
* gates, because ngspice's sw element stays open in an AC analysis.

.subckt cf_rcnet inp inn ap an mp mn sump sumn outp outn cmref bw vdd vss
br1ap inp mp i = v(inp, mp) / (v(bw, vss) > 0.6 ? 9.3e3 : 4.1e3)
br1bp mp ap i = v(mp, ap) / (v(bw, vss) > 0.6 ? 12.1e3 : 6.1e3)
br2p ap outn i = v(ap, outn) / (v(bw, vss) > 0.6 ? 22.7e3 : 11.3e3)
br3p ap sump i = v(ap, sump) / (v(bw, vss) > 0.6 ? 11.1e3 : 5.6e3)
c2p sump outn 2.3p
br1an inn mn i = v(inn, mn) / (v(bw, vss) > 0.6 ? 9.3e3 : 4.1e3)
br1bn mn an i = v(mn, an) / (v(bw, vss) > 0.6 ? 12.1e3 : 6.1e3)
br2n an outp i = v(an, outp) / (v(bw, vss) > 0.6 ? 22.7e3 : 11.3e3)
br3n an sumn i = v(an, sumn) / (v(bw, vss) > 0.6 ? 11.1e3 : 5.6e3)
c2n sumn outp 2.3p
c1a ap an 3.7p
c1b an ap 3.7p
rcp inp cmref 100k
rcn inn cmref 100k
.ends

.subckt cf_c1bank ap an t0 t1 t2 vdd vss
cp0 ap pp0 1.2p
cp1 ap pp1 2.4p
cp2 ap pp2 4.8p
bp0 pp0 vss i = v(pp0, vss) * (v(t0, vss) > 0.6 ? 10 : 1e-12)
bp1 pp1 vss i = v(pp1, vss) * (v(t1, vss) > 0.6 ? 10 : 1e-12)
bp2 pp2 vss i = v(pp2, vss) * (v(t2, vss) > 0.6 ? 10 : 1e-12)
cn0 an pn0 1.2p
cn1 an pn1 2.4p
cn2 an pn2 4.8p
bn0 pn0 vss i = v(pn0, vss) * (v(t0, vss) > 0.6 ? 10 : 1e-12)
bn1 pn1 vss i = v(pn1, vss) * (v(t1, vss) > 0.6 ? 10 : 1e-12)
bn2 pn2 vss i = v(pn2, vss) * (v(t2, vss) > 0.6 ? 10 : 1e-12)
.ends

.subckt cf_c2bank sum out t0 t1 t2 vdd vss
c0 plate0 out 0.19p
c1 plate1 out 0.38p
c2 plate2 out 0.76p
b0 plate0 sum i = v(plate0, sum) * (v(t0, vss) > 0.6 ? 10 : 1e-12)
b1 plate1 sum i = v(plate1, sum) * (v(t1, vss) > 0.6 ? 10 : 1e-12)
b2 plate2 sum i = v(plate2, sum) * (v(t2, vss) > 0.6 ? 10 : 1e-12)
.ends

.subckt cf_order mp mn ap an sump sumn outp outn cmref order t0 t1 t2 vdd vss
* C3
c3 mp m3 13.75p
b3 m3 mn i = v(m3, mn) * (v(order, vss) > 0.6 ? 10 : 1e-12)
c3p0 mp mp0 2.24p
c3p1 mp mp1 4.48p
c3p2 mp mp2 8.96p
b3p0 mp0 vss i = v(mp0, vss) * (v(order, vss) > 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b3p1 mp1 vss i = v(mp1, vss) * (v(order, vss) > 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b3p2 mp2 vss i = v(mp2, vss) * (v(order, vss) > 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)
c3n0 mn mn0 2.24p
c3n1 mn mn1 4.48p
c3n2 mn mn2 8.96p
b3n0 mn0 vss i = v(mn0, vss) * (v(order, vss) > 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b3n1 mn1 vss i = v(mn1, vss) * (v(order, vss) > 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b3n2 mn2 vss i = v(mn2, vss) * (v(order, vss) > 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)

* C1 addition
c1x ap a1 3.25p
b1x a1 an i = v(a1, an) * (v(order, vss) > 0.6 ? 10 : 1e-12)
c1p0 ap ap0 0.53p
c1p1 ap ap1 1.06p
c1p2 ap ap2 2.12p
b1p0 ap0 vss i = v(ap0, vss) * (v(order, vss) > 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b1p1 ap1 vss i = v(ap1, vss) * (v(order, vss) > 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b1p2 ap2 vss i = v(ap2, vss) * (v(order, vss) > 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)
c1n0 an an0 0.53p
c1n1 an an1 1.06p
c1n2 an an2 2.12p
b1n0 an0 vss i = v(an0, vss) * (v(order, vss) > 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b1n1 an1 vss i = v(an1, vss) * (v(order, vss) > 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b1n2 an2 vss i = v(an2, vss) * (v(order, vss) > 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)

* second-order part of C2, switched at the summing node
c2p outn sp 1.7p
b2p sp sump i = v(sp, sump) * (v(order, vss) < 0.6 ? 10 : 1e-12)
c2p0 outn sp0 0.14p
c2p1 outn sp1 0.28p
c2p2 outn sp2 0.56p
b2p0 sp0 sump i = v(sp0, sump) * (v(order, vss) < 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b2p1 sp1 sump i = v(sp1, sump) * (v(order, vss) < 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b2p2 sp2 sump i = v(sp2, sump) * (v(order, vss) < 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)
c2n outp sn 1.7p
b2n sn sumn i = v(sn, sumn) * (v(order, vss) < 0.6 ? 10 : 1e-12)
c2n0 outp sn0 0.14p
c2n1 outp sn1 0.28p
c2n2 outp sn2 0.56p
b2n0 sn0 sumn i = v(sn0, sumn) * (v(order, vss) < 0.6 && v(t0, vss) > 0.6 ? 10 : 1e-12)
b2n1 sn1 sumn i = v(sn1, sumn) * (v(order, vss) < 0.6 && v(t1, vss) > 0.6 ? 10 : 1e-12)
b2n2 sn2 sumn i = v(sn2, sumn) * (v(order, vss) < 0.6 && v(t2, vss) > 0.6 ? 10 : 1e-12)
.ends
