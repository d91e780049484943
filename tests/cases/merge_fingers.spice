* pair, written by hand in the form of Magic's extraction
.subckt pair IN OUT TAIL VDD VSS
X0 OUT IN TAIL VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 TAIL IN OUT VSS sg13_lv_nmos ad=3p pd=6u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 OUT IN TAIL VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X3 TAIL TAIL TAIL TAIL sg13_lv_nmos ad=1p pd=4u as=40p ps=0.2m w=2u l=0.13u pre_layout=0
X4 OUT VDD OUT VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 OUT IN TAIL VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X6 OUT VSS cap_cmim l=1.8u w=1.8u
X7 OUT VSS cap_cmim l=1.8u w=1.8u
Cw0 OUT TAIL 1.5e-15
Cw1 IN VSS 2e-16
.ends pair
