* fingers of three devices and a dummy, as Magic writes them
.subckt pair vdd vss inp inn o1p o1n tail
X0 o1p inp tail tail sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=1.25u pre_layout=0
X1 tail inp o1p tail sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=1.25u pre_layout=0
X2 o1p inp tail tail sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=1.25u pre_layout=0
X3 o1n inn tail tail sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=1.25u pre_layout=0
X4 o1n inn tail tail sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=1u pre_layout=0
X5 o1n inn tail vdd sg13_lv_pmos ad=2p pd=4u as=1p ps=3u w=10u l=1.25u pre_layout=0
X6 tail tail tail tail sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=1.25u pre_layout=0
X7 tail tail tail tail sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=1.25u pre_layout=0
X8 o1p o1n vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.4u l=4u pre_layout=0
X9 o1p inp o1n vss rppd l=24u w=0.5u
Cw0 o1p o1n 1.5e-15
.ends
