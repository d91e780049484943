* pair, written by hand in the form of Magic's extraction
.subckt pair IN OUT TAIL VDD VSS
X0 TAIL TAIL TAIL TAIL sg13_lv_nmos ad=1p pd=4u as=40p ps=0.2m w=2u l=0.13u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
Cw0 OUT TAIL 1.5e-15
.ends pair
