#!/usr/bin/env python3
"""Types out xschem/cf_order.sch and xschem/cf_order.sym. Edit this file, run it, and commit all three."""
import sys
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent / "scripts"))
from xschem_text import Sch, sym  # noqa: E402

s=Sch(source='xschem/cf_order.py', title='Third-order mode: C3 at M, C1 addition at A, second-order part of C2, each with its trim bank')
s.pins([('mp','io'),('mn','io'),('ap','io'),('an','io'),('sump','io'),('sumn','io'),('outp','io'),('outn','io'),
        ('cmref','in'),('order','in'),('t0','in'),('t1','in'),('t2','in'),('vdd','io'),('vss','io')])
def inv(x,y,name,a,z,wp='0.3u',wn='0.3u'):
    s.pmos(x,y,'MP'+name,z,a,'vdd',wp,'0.4u')
    s.nmos(x,y+100,'MN'+name,z,a,'vss',wn,'0.45u',model='sg13_hv_nmos')
def nand(x,y,name,a,b,z):
    s.pmos(x,y,'MPA'+name,z,a,'vdd','0.3u','0.4u')
    s.pmos(x+120,y,'MPB'+name,z,b,'vdd','0.3u','0.4u')
    s.nmos(x,y+100,'MNA'+name,z,a,name.lower()+'_mid','0.6u','0.45u',model='sg13_hv_nmos')
    s.nmos(x,y+200,'MNB'+name,name.lower()+'_mid',b,'vss','0.6u','0.45u',model='sg13_hv_nmos')
s.head(0,-720,'Mode decode')
inv(0,-620,'SEC','order','second','2u','1u')
inv(200,-620,'THI','second','third','2u','1u')
s.text(240,-460,'''order buffered. third and second
turn about 150 um of switch gate each.
Thick oxide throughout, since these
are static levels that must not leak
in sleep (0.02 nA at ff 85 C).''')
for k in range(3):
    x=500+k*500
    nand(x,-620,'T3%d'%k,'third','t%d'%k,'third%d_n'%k)
    inv(x+300,-620,'T3%d'%k,'third%d_n'%k,'third%d'%k)
    nand(x,-300,'S2%d'%k,'second','t%d'%k,'second%d_n'%k)
    inv(x+300,-300,'S2%d'%k,'second%d_n'%k,'second%d'%k)
s.text(500,-20,'''Bit k of a part is in when its mode is and trim bit k is set.
The NAND output holds the unused plates, the inverter's turns
the unit's switches on.''')

# C3
s.head(0,100,'C3, floating between M+ and M-')
s.cap(0,220,'C3A','c3p','c3n','66.78')
s.cap(150,220,'C3B','c3n','c3p','66.78')
s.text(0,270,'''C3 fixed, two halves of 6.70 pF
flipped so that each side carries one
bottom plate: 13.40 pF, 0.80 of the
16.75 pF nominal. Each half stays under
the 5,625 um2 of one MIM device.''')
s.nmos(400,220,'MC3P','mp','third','c3p','50u','0.25u',5)
s.nmos(600,220,'MC3N','mn','third','c3n','50u','0.25u',5)
s.text(400,270,'''60 ohm at ss -20 C 1.14 V,
so the zero with C3 lies
near 100 MHz''')
s.nmos(800,220,'MK3P','c3p','second','cmref','0.3u','0.13u')
s.nmos(1000,220,'MK3N','c3n','second','cmref','0.3u','0.13u')
s.text(800,270,'''Holds the plates of an unused
C3 at cmref, the input common
mode, so the open switches see
no drain-source voltage. Held
at vss they leaked 1.6 uA from
the input at ff 85 C.''')
units={0:[('c3p0','c3n0')],1:[('c3p1','c3n1'),('c3n1','c3p1')],2:[('c3p2','c3n2'),('c3n2','c3p2'),('c3p2','c3n2'),('c3n2','c3p2')]}
x=0; names={0:['0'],1:['1A','1B'],2:['2A','2B','2C','2D']}
for k in range(3):
    for (a,b),n in zip(units[k],names[k]):
        s.cap(x,480,'C3U'+n,a,b,'26.90'); x+=120
s.text(0,530,'''Unit caps, 26.90 um square, 1.090 pF each, one step of
0.065 of the nominal C3. Bit k uses 2^k units, flipped in pairs.''')
for k in range(3):
    x=1000+k*800; w=4*2**k
    s.nmos(x,480,'MC3P%d'%k,'mp','third%d'%k,'c3p%d'%k,'%du'%w,'0.25u')
    s.nmos(x+200,480,'MC3N%d'%k,'mn','third%d'%k,'c3n%d'%k,'%du'%w,'0.25u')
    s.nmos(x+400,480,'MK3P%d'%k,'c3p%d'%k,'third%d_n'%k,'cmref','0.3u','0.13u')
    s.nmos(x+600,480,'MK3N%d'%k,'c3n%d'%k,'third%d_n'%k,'cmref','0.3u','0.13u')
s.text(1000,530,'''Switches in proportion to the fixed part's, the same zero''')

# C1 addition
s.head(0,640,"C1's third-order addition, floating between A+ and A-")
s.cap(0,760,'C1XA','c1p','c1n','32.45')
s.cap(150,760,'C1XB','c1n','c1p','32.45')
s.text(0,810,'''Fixed, two halves of 1.58 pF flipped:
3.17 pF, 0.80 of the 3.96 pF nominal, which
takes C1 from 9.13 to 13.09 pF floating
for the biquad's Q near 1''')
s.nmos(400,760,'MC1P','ap','third','c1p','12u','0.25u',2)
s.nmos(600,760,'MC1N','an','third','c1n','12u','0.25u',2)
s.text(400,810,'''250 ohm, the zero
with C1's addition
near 100 MHz''')
s.nmos(800,760,'MK1P','c1p','second','cmref','0.3u','0.13u')
s.nmos(1000,760,'MK1N','c1n','second','cmref','0.3u','0.13u')
s.text(800,810,'As MK3P')
units={0:[('c1p0','c1n0')],1:[('c1p1','c1n1'),('c1n1','c1p1')],2:[('c1p2','c1n2'),('c1n2','c1p2'),('c1p2','c1n2'),('c1n2','c1p2')]}
x=0
for k in range(3):
    for (a,b),n in zip(units[k],names[k]):
        s.cap(x,1020,'C1XU'+n,a,b,'13.05'); x+=120
s.text(0,1070,'''Unit caps, 13.05 um square, 0.258 pF each, one step of
0.065 of the nominal addition''')
for k in range(3):
    x=1000+k*800; w=2**k
    s.nmos(x,1020,'MC1P%d'%k,'ap','third%d'%k,'c1p%d'%k,'%du'%w,'0.25u')
    s.nmos(x+200,1020,'MC1N%d'%k,'an','third%d'%k,'c1n%d'%k,'%du'%w,'0.25u')
    s.nmos(x+400,1020,'MK1P%d'%k,'c1p%d'%k,'third%d_n'%k,'cmref','0.3u','0.13u')
    s.nmos(x+600,1020,'MK1N%d'%k,'c1n%d'%k,'third%d_n'%k,'cmref','0.3u','0.13u')

# C2 second-order part
s.head(0,1180,"C2's second-order part, one per side, switched at the summing node")
for side,(sm,o,y) in {'P':('sump','outn',1300),'N':('sumn','outp',1640)}.items():
    h=side.lower()
    s.cap(0,y,'C2S'+side,'c2'+h,o,'34.43')
    s.nmos(200,y,'MC2'+side,sm,'second','c2'+h,'15u','0.25u',3)
    s.nmos(400,y,'MT2'+side,o,'third','c2'+h,'0.3u','0.13u')
    x=600
    for k in range(3):
        for n in names[k]:
            s.cap(x,y,'C2SU%s%s'%(side,n),'c2%s%d'%(h,k),o,'9.78'); x+=120
    for k in range(3):
        x=1600+k*400
        s.nmos(x,y,'MC2%s%d'%(side,k),sm,'second%d'%k,'c2%s%d'%(h,k),'%.1fu'%(1.3*2**k),'0.25u')
        s.nmos(x+200,y,'MT2%s%d'%(side,k),o,'second%d_n'%k,'c2%s%d'%(h,k),'0.3u','0.13u')
    if side=='P':
        s.text(0,y+50,'''Fixed, 1.78 pF, 0.80 of the 2.23 pF
nominal. With the third-order part in
cf_rcnet and cf_c2bank, C2 is 5.03 pF
in second order, which with C1 of
18.26 pF per side sets Q to 0.707 at
2 MHz on the op-amp as drawn.''')
        s.text(200,y+50,'''As cf_c2bank's
switches, the pole
near 420 MHz''')
        s.text(400,y+50,'''Shorts an unused
part to out''')
        s.text(600,y+50,'''Unit caps, 9.78 um square,
0.145 pF each, bottom plates
on the output''')
    else:
        s.text(0,y+50,'As the positive side')

s.write(str(here / 'cf_order.sch'))

sym(str(here / "cf_order.sym"),
    [("cmref", "in", -100), ("order", "in", -60), ("t0", "in", 0), ("t1", "in", 20), ("t2", "in", 40)],
    [("mp", "inout", -120), ("mn", "inout", -100), ("ap", "inout", -60), ("an", "inout", -40),
     ("sump", "inout", 0), ("sumn", "inout", 20), ("outp", "inout", 60), ("outn", "inout", 80)],
    [("vdd", "inout", 0)], [("vss", "inout", 0)], 140,
    "mp mn ap an sump sumn outp outn cmref order t0 t1 t2 vdd vss".split())
