* two ports coupled, a port and inner nets coupled, inner nets coupled, and two
* resistor bodies tied to ground through 1e15 ohm as the extraction writes them
.subckt net ap an sump vss
X0 ap x1 vss rppd l=6.97u w=2u
X1 x1 x2 vss rppd l=6.97u w=2u
C0 ap an 2e-15
C1 ap vss 1e-15
C2 ap x1 3e-15
C3 x1 x2 5e-16
C4 x2 vss 1e-16
C5 sump x2 2.5e-15
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
C6 body1 vss 4e-16
C7 body1 ap 2e-16
C8 body1 body2 1e-16
.ends
