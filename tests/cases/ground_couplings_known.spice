* two ports coupled, a port and inner nets coupled, and inner nets coupled
.subckt net ap an sump vss
X0 ap x1 vss rppd l=6.97u w=2u
X1 x1 x2 vss rppd l=6.97u w=2u
C0 ap an 2e-15
C1 ap vss 1e-15
C2 ap x1 3e-15
C3 x1 x2 5e-16
C4 x2 vss 1e-16
C5 sump x2 2.5e-15
.ends
