* a finger with an unreadable area
.subckt broken a b c
X0 a b c c sg13_lv_pmos ad=twop pd=4u as=1p ps=3u w=10u l=1.25u
.ends
