#!/usr/bin/env python3
"""Writes xschem schematic and symbol text for the leaves that xschem/cf_rcnet.py and xschem/cf_order.py type out."""
import re

class Sch:
    def __init__(self, title, source):
        self.lines=['v {xschem version=3.4.7 file_version=1.2}','G {}','K {}','V {}','S {}','E {}']
        self.lines.append('T {%s} -400 -640 0 0 0.4 0.4 {}'%title)
        self.lines.append('T {Typed out by %s, which is edited in its place} -400 -600 0 0 0.2 0.2 {}'%source)
        self.npin=0; self.nlab=0
    def pins(self, pins, x=-400, y=-560):
        for name,kind in pins:
            self.npin+=1
            sym={'in':'ipin','out':'opin','io':'iopin'}[kind]
            self.lines.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}'%(sym,x,y,self.npin,name)); y+=40
    def lab(self,x,y,net,flip=False):
        self.nlab+=1
        self.lines.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}'%(x,y,1 if flip else 0,self.nlab,net))
    def text(self,x,y,t,size=0.2):
        self.lines.append('T {%s} %d %d 0 0 %.1f %.1f {}'%(t,x,y,size,size))
    def head(self,x,y,t): self.lines.append(''); self.text(x,y,t,0.3)
    def rppd(self,x,y,name,a,b,l,w='2u',body='vss'):
        self.lines.append('C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1}'%(x,y,name,w,l,body))
        self.lab(x,y-30,a); self.lab(x,y+30,b)
    def cap(self,x,y,name,a,b,side,length=None):
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X}'%(x,y,name,side,length or side))
        self.lab(x,y-30,a); self.lab(x,y+30,b)
    def nmos(self,x,y,name,d,g,s,w,l,ng=1,b='vss',model='sg13_lv_nmos'):
        self.lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}'%(model,x,y,name,l,w,ng,model))
        self.lab(x-20,y,g); self.lab(x+20,y-30,d,True); self.lab(x+20,y,b,True); self.lab(x+20,y+30,s,True)
    def pmos(self,x,y,name,d,g,s,w,l,ng=1,b='vdd',model='sg13_hv_pmos'):
        self.lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}'%(model,x,y,name,l,w,ng,model))
        self.lab(x-20,y,g); self.lab(x+20,y-30,s,True); self.lab(x+20,y,b,True); self.lab(x+20,y+30,d,True)
    def write(self,path): open(path,'w').write('\n'.join(self.lines)+'\n')


def sym(path, left, right, top, bottom, height, order=None):
    L=['v {xschem version=3.4.7 file_version=1.2}','G {}','K {type=subcircuit','format="@name @pinlist @symname"','template="name=x1"','}','V {}','S {}','E {}']
    h=height
    L+=['L 4 -100 -%d 100 -%d {}'%(h,h),'L 4 100 -%d 100 %d {}'%(h,h),'L 4 100 %d -100 %d {}'%(h,h),'L 4 -100 %d -100 -%d {}'%(h,h)]
    B=[];T=[]
    def pin(x,y,name,d,tx,ty,flip):
        B.append('B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}'%(x-2.5,y-2.5,x+2.5,y+2.5,name,d))
        T.append('T {%s} %d %d 0 %d 0.2 0.2 {}'%(name,tx,ty,flip))
    for name,d,y in left:
        L.append('L 4 -120 %d -100 %d {}'%(y,y)); pin(-120,y,name,d,-95,y-7,0)
    for name,d,y in right:
        L.append('L 4 100 %d 120 %d {}'%(y,y)); pin(120,y,name,d,95,y-7,1)
    for name,d,x in top:
        L.append('L 4 %d -%d %d -%d {}'%(x,h+20,x,h)); pin(x,-h-20,name,d,x+5,-h+5,0)
    for name,d,x in bottom:
        L.append('L 4 %d %d %d %d {}'%(x,h,x,h+20)); pin(x,h+20,name,d,x+5,h-35,0)
    # pins in port order
    if order: B.sort(key=lambda b: order.index(re.search(r'name=(\S+)',b).group(1)))
    L+=B+T+['T {@symname} -60 -10 0 0 0.3 0.3 {}','T {@name} -100 -%d 0 0 0.2 0.2 {}'%(h+20)]
    open(path,'w').write('\n'.join(L)+'\n')
