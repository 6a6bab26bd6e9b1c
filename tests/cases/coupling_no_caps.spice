* devices only, no capacitance extracted
.subckt net ap an vss
X0 ap an vss rppd l=6.97u w=2u
.ends
