* pair, written by hand in the form of Magic's extraction
.subckt pair IN OUT TAIL VDD VSS
X0 OUT IN TAIL VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 TAIL IN OUT sg13_lv_nmos ad=3p pd=6u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 OUT IN TAIL VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
Cw0 OUT TAIL 1.5e-15
.ends pair
