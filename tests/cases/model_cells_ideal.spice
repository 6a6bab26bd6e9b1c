* Ideal stand-ins for the cells of cf_filter, with known values for the model bench tests
* half circuit: R1 10.2k, R2 11.3k, R3 5.6k, C1 14.8p + 1.2p/code, C2 4.0p + 0.33p/code
* op-amp: A0 2000, GBW 80 MHz, 4.0 pF on each input
* The trim switches are conductances of 100 mS or 1 pS set by their gate,
* because ngspice's sw element stays open in an AC analysis.

.subckt cf_rcnet inp inn ap an sump sumn outp outn cmref vss
r1p inp ap 10.2k
r2p ap outn 11.3k
r3p ap sump 5.6k
c2p sump outn 4.0p
r1n inn an 10.2k
r2n an outp 11.3k
r3n an sumn 5.6k
c2n sumn outp 4.0p
c1a ap an 3.7p
c1b an ap 3.7p
rcp inp cmref 100meg
rcn inn cmref 100meg
.ends

.subckt cf_c1bank ap an t0 t1 t2 vdd vss
cp0 ap pp0 1.2p
cp1 ap pp1 2.4p
cp2 ap pp2 4.8p
bp0 pp0 vss i = v(pp0, vss) * (v(t0, vss) > 0.6 ? 0.1 : 1e-12)
bp1 pp1 vss i = v(pp1, vss) * (v(t1, vss) > 0.6 ? 0.1 : 1e-12)
bp2 pp2 vss i = v(pp2, vss) * (v(t2, vss) > 0.6 ? 0.1 : 1e-12)
cn0 an pn0 1.2p
cn1 an pn1 2.4p
cn2 an pn2 4.8p
bn0 pn0 vss i = v(pn0, vss) * (v(t0, vss) > 0.6 ? 0.1 : 1e-12)
bn1 pn1 vss i = v(pn1, vss) * (v(t1, vss) > 0.6 ? 0.1 : 1e-12)
bn2 pn2 vss i = v(pn2, vss) * (v(t2, vss) > 0.6 ? 0.1 : 1e-12)
.ends

.subckt cf_c2bank sum out t0 t1 t2 vdd vss
c0 plate0 out 0.33p
c1 plate1 out 0.66p
c2 plate2 out 1.32p
b0 plate0 sum i = v(plate0, sum) * (v(t0, vss) > 0.6 ? 0.1 : 1e-12)
b1 plate1 sum i = v(plate1, sum) * (v(t1, vss) > 0.6 ? 0.1 : 1e-12)
b2 plate2 sum i = v(plate2, sum) * (v(t2, vss) > 0.6 ? 0.1 : 1e-12)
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
