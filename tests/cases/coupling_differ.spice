* one twin net carries 2.5 fF more to vss, and sump twice sumn's coupling to bw
.subckt net ap an sump sumn bw vss
C0 ap vss 10f
C1 an vss 12.5f
C2 ap sump 2f
C3 an sumn 2f
C4 sump bw 1.2f
C5 sumn bw 2.4f
.ends
