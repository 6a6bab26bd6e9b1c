#!/usr/bin/env python3
"""Types out xschem/cf_rcnet.sch and xschem/cf_rcnet.sym. Edit this file, run it, and commit all three."""
import sys
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent / "scripts"))
from xschem_text import Sch, sym  # noqa: E402

s=Sch(source='xschem/cf_rcnet.py', title='Rauch network with R1 tapped at M, bw strings, fixed parts of C1 and C2, input CM sense')
s.pins([('inp','in'),('inn','in'),('ap','io'),('an','io'),('mp','io'),('mn','io'),('sump','io'),('sumn','io'),
        ('outp','io'),('outn','io'),('cmref','out'),('bw','in'),('vdd','io'),('vss','io')], y=-560)
s.lines.append('')

# Every resistor of the section is a string of equal segments, so its ratios
# are counts. The segment is 0.938 kohm at tt, 6.97 um of rppd 2 um wide.
SEGMENT = '6.97u'
C1_LENGTH = '45.80'
def string(x, y, name, a, b, count, l=SEGMENT, w='2u'):
    nodes = [a] + ['%s_%d' % (name.lower(), k) for k in range(1, count)] + [b]
    for k in range(count):
        s.rppd(x + 30 * (k % 6), y + 80 * (k // 6), '%s_%d' % (name, k + 1), nodes[k], nodes[k + 1], l, w)

# halves
for side,(i,a,m,sm,o,y0) in {'P':('inp','ap','mp','sump','outn',-300),'N':('inn','an','mn','sumn','outp',100)}.items():
    h='p' if side=='P' else 'n'
    s.head(0,y0-120,'Positive half' if side=='P' else 'Negative half')
    string(0,y0,'R1A1'+side,i,m,10)
    string(200,y0,'R1B1'+side,m,a,13)
    string(400,y0,'R1A2'+side,i,m+'2',8)
    string(600,y0,'R1B2'+side,m+'2','r1end'+h,13)
    string(800,y0,'R2A'+side,a,o,24)
    string(1000,y0,'R2B'+side,'r2end'+h,o,24)
    string(1200,y0,'R3A'+side,a,sm,12)
    string(1400,y0,'R3B'+side,a,'r3end'+h,12)
    s.cap(1600,y0,'C2'+side,sm,o,'38.57')
    s.nmos(1800,y0,'MR1M'+side,m,'full',m+'2','160u','0.25u',16)
    s.nmos(2000,y0,'MR1A'+side,a,'full','r1end'+h,'50u','0.25u',5)
    s.nmos(2200,y0,'MR2'+side,a,'full','r2end'+h,'30u','0.25u',3)
    s.nmos(2400,y0,'MR3'+side,sm,'full','r3end'+h,'60u','0.25u',6)
    if side=='P':
        s.text(0,y0+50,'''R1a, the first of two
strings, 10 segments,
9.38 kohm. With bw set it
alone stands with the
0.99 kohm source, so it
is 2 (R1a + 0.99 k) - 0.99 k.''')
        s.text(200,y0+50,'''R1b, 13 segments,
12.20 kohm. The split at
M near 40% of R1 keeps
C3 smallest.''')
        s.text(400,y0+50,'''Second R1a string,
8 segments, 7.51 kohm,
so that both give
4.17 kohm''')
        s.text(600,y0+50,'''Second R1b string,
13 segments, cut at A''')
        s.text(800,y0+50,'''R2, two strings of 24
segments, 22.5 kohm each,
11.26 kohm with both in,
1/(2 Q w0 C2) at 2.00 MHz
and C2 of 5 pF. R1 with
the source equals it.''')
        s.text(1000,y0+50,'''Second R2 string,
cut at A''')
        s.text(1200,y0+50,'''R3, two strings of 12
segments, 5.63 kohm with
both in, half of R2. Q
peaks at 0.707 near that
ratio, so ratio errors
leave it there.''')
        s.text(1400,y0+50,'''Second R3 string,
cut at the summing
node''')
        s.text(1600,y0+50,'''C2 fixed, third-order part,
2.24 pF, 0.80 of the 2.80 pF
nominal. Bottom plate on the
output. cf_order adds the
second-order part.''')
        s.text(1800,y0+50,'''Joins the second
tap to M. 19 ohm at ss
-20 C 1.14 V, 0.1% of
its string, because M
carries half the output
swing and Ron is
nonlinear there.''')
        s.text(2000,y0+50,'''60 ohm, 0.5% of its
string. 10 um fingers
avoid the narrow-width
loss, L 0.25 um has the
lowest threshold.''')
        s.text(2200,y0+50,'''100 ohm, 0.45%
of its string''')
        s.text(2400,y0+50,'''50 ohm, 0.45% of
its string. At the
summing node, where
the swing is least.''')
    else:
        for k,x in enumerate(range(0,2600,200)):
            pass
        s.text(0,y0+50,'As the positive half')
s.head(0,420,'C1 fixed and CM sense')
s.cap(0,540,'C1A','ap','an','49.16',C1_LENGTH)
s.text(20,590,'''C1 fixed, half, 3.38 pF, 45.80 um long.
The pair gives 6.75 pF between A+ and A-.
It was 7.27 pF before the leaves were
drawn. Their capacitance at A and at the
summing nodes (the bank's released plates
above all) lifted Q by 1.5 to 3%, so the
fixed part gave up 7% to bring Q back to
0.707 at the drawn leaves.''')
s.cap(400,540,'C1B','an','ap','49.16',C1_LENGTH)
s.text(420,590,'''C1 fixed, other half, flipped so that
each side carries one bottom plate''')
string(800,540,'RCP','inp','cmref',8,'24.34u','0.5u')
s.text(820,590,'''CM sense, 100.0 kohm in 8 segments.
Narrow to keep it short. R1, R3 and C1 absorb its
1% load on the input.''')
string(1200,540,'RCN','inn','cmref',8,'24.34u','0.5u')
s.text(1220,590,'CM sense, as RCP')
s.cap(1600,540,'C1WA','w1p','w1n','12.03')
s.cap(1800,540,'C1WB','w1n','w1p','12.03')
s.text(1600,590,'''C1's 1 MHz addition, two halves of
0.22 pF flipped, 4.8% of the nominal
C1. The op-amp lifts Q less at 1 MHz,
so bw adds C1 to keep Q at 0.707 in
both bandwidths. It is smaller than the
5.8% that the op-amp alone asks for,
because CS lowers the loop bandwidth
and lifts Q by 0.5%. Not trimmed, since
its share moves Q by only 0.5% over
the codes.''')
s.nmos(2000,540,'MW1P','ap','wide','w1p','2u','0.25u')
s.nmos(2200,540,'MW1N','an','wide','w1n','2u','0.25u')
s.text(2000,590,'''1.5 kohm, the zero near
100 MHz''')
s.nmos(2400,540,'MKWP','w1p','full','cmref','0.3u','0.13u')
s.nmos(2600,540,'MKWN','w1n','full','cmref','0.3u','0.13u')
s.text(2400,590,'''Holds the plates at
cmref in the 2 MHz
modes, as in cf_order''')
s.head(0,700,'String switch drive')
s.pmos(0,800,'MPF','full','bw','vdd','2u','0.4u')
s.nmos(0,900,'MNF','full','bw','vss','1u','0.45u',model='sg13_hv_nmos')
s.text(40,950,'''full is high in the 2 MHz modes. Thick oxide,
since it is a static level that leaks 0.02 nA
at ff 85 C, and 2 um to turn 600 um of
switch gate within 200 ns''')
s.pmos(600,800,'MPW','wide','full','vdd','0.3u','0.4u')
s.nmos(600,900,'MNW','wide','full','vss','0.3u','0.45u',model='sg13_hv_nmos')
s.text(640,950,'wide is bw, buffered')

s.head(0,1340,'Summing-node capacitor for the 1 MHz modes')
s.cap(0,1460,'CSA','wsp','wsn','20.00')
s.cap(200,1460,'CSB','wsn','wsp','20.00')
s.text(0,1510,'''Two halves of 0.60 pF flipped, 1.2 pF
between the summing nodes, so 2.4 pF per
side for the differential loop. With R3
doubled the loop crossed near 34 MHz with
little lead from R3. CS lowers the feedback
factor from 0.47 to 0.39 and the crossover
to about 28 MHz at tt, which puts pm_dm of
the 1 MHz modes above the default's at
every corner. It sits at a virtual ground,
so the ideal response is unchanged.''')
s.nmos(600,1460,'MSP','sump','wide','wsp','2u','0.25u')
s.nmos(800,1460,'MSN','sumn','wide','wsn','2u','0.25u')
s.text(600,1510,'''1.2 kohm at tt, 1.9 kohm
at ss -20 C 1.14 V. Narrow
on purpose, because its zero
with CS (near 55 MHz at tt)
gives the loop about 3 degrees
of lead at the crossover. A
wide switch puts the zero far
above it and loses that.''')
s.nmos(1000,1460,'MKSP','wsp','full','cmref','0.3u','0.13u')
s.nmos(1200,1460,'MKSN','wsn','full','cmref','0.3u','0.13u')
s.text(1000,1510,'''Minimum size. Holds the
plates at cmref in the 2 MHz
modes, so the summing nodes
see only the off switches'
junctions''')
s.write(str(here / 'cf_rcnet.sch'))

sym(str(here / "cf_rcnet.sym"),
    [("inp", "in", -40), ("inn", "in", 40), ("bw", "in", 100)],
    [("ap", "inout", -140), ("an", "inout", -120), ("mp", "inout", -80), ("mn", "inout", -60),
     ("sump", "inout", -20), ("sumn", "inout", 0), ("outp", "inout", 40), ("outn", "inout", 60),
     ("cmref", "out", 100)],
    [("vdd", "inout", 0)], [("vss", "inout", 0)], 160,
    "inp inn ap an mp mn sump sumn outp outn cmref bw vdd vss".split())
