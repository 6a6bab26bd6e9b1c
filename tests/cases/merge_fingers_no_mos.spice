* a subcircuit with no transistor
.subckt passive a b
X0 a b b rppd l=24u w=0.5u
Cw0 a b 1e-15
.ends
