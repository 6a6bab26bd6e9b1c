* a capacitor value with a unit suffix, which Magic never writes
.subckt net ap an vss
C0 ap an 2f
.ends
