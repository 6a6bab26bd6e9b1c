* twin nets coupled alike, with a net of each half and Magic's own names
.subckt net ap an sump sumn outp outn bw vss
X0 ap r3ap_1 vss rppd l=6.97u w=2u
X1 an r3an_1 vss rppd l=6.97u w=2u
C0 ap vss 10f
C1 an vss 10.9f
C2 ap sump 2.0e-15
C3 an sumn 2.0e-15
C4 ap r3ap_1 0.3f
C5 an r3an_1 0.75f
C6 ap bw 1.2f
C7 an bw 1.2f
C8 ap net_12_5_3 0.4f
C9 an net_40_5_3 0.25f
C10 an net_41_5_3 0.25f
C11 ap an 3f
C12 sump vss 4f
C13 sumn vss 4f
C14 ap pbias 1f
C15 an pbias 1f
C16 ap nbias 0.05f
.ends
