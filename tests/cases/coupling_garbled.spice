* a capacitor whose value is not a number
.subckt net ap an vss
C0 ap vss 10f
C1 an vss ten
.ends
