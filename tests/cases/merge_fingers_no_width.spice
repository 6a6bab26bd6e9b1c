* a finger without its width
.subckt broken a b c
X0 a b c c sg13_lv_pmos ad=2p pd=4u as=1p ps=3u l=1.25u
.ends
