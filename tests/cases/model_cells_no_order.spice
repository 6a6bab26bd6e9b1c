* Ideal stand-ins for the cells of cf_filter, without cf_order
* half circuit, bw low: R1a 4.1k, R1b 6.1k, R2 11.3k, R3 5.6k
* half circuit, bw high: R1a 9.3k, R1b 12.1k, R2 22.7k, R3 11.1k
* input load 100k per side to cmref
* C1 14.8p + 1.2p/code, C2 2.3p + 0.19p/code
* op-amp: A0 2000, GBW 80 MHz, 4.0 pF on each input
* C1 is floating at code 0 and grounded per side in its steps. The switches
* are conductances of 10 S or 1 pS set by their gates, because ngspice's sw
* element stays open in an AC analysis.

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

* gm of 1 mS into 2 Mohm and 1.98944 pF: A0 2000, unity gain at 80 MHz
.subckt cf_opamp vdd vss inp inn outp outn senp senn cmref stage1cm loadgate iref en cmrst
cinp inp vss 4.0p
cinn inn vss 4.0p
gstage vss x inp inn 1m
rstage x vss 2meg
cstage x vss 1.98944p
eoutp outp cmref x vss 0.5
eoutn outn cmref x vss -0.5
riref iref vss 10k
rstage1cm stage1cm vss 1g
rloadgate loadgate vss 1g
.ends
