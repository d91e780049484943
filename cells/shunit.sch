v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3P model=cap_cmim w=1.8e-6 l=1.8e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=topp}
C {lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=pl3p}
T {8 Cu of 1.8 um square, binary weight} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNA3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l3 sig_type=std_logic lab=BL3P}
C {lab_pin.sym} 380 200 0 0 {name=l4 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 420 230 0 1 {name=l5 sig_type=std_logic lab=pl3p}
C {lab_pin.sym} 420 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPA3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l7 sig_type=std_logic lab=BL3P}
C {lab_pin.sym} 380 400 0 0 {name=l8 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 420 370 0 1 {name=l9 sig_type=std_logic lab=pl3p}
C {lab_pin.sym} 420 400 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C3N model=cap_cmim w=1.8e-6 l=1.8e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l11 sig_type=std_logic lab=topn}
C {lab_pin.sym} 200 730 0 1 {name=l12 sig_type=std_logic lab=pl3n}
T {8 Cu of 1.8 um square, binary weight} 240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNA3N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l13 sig_type=std_logic lab=BL3N}
C {lab_pin.sym} 380 900 0 0 {name=l14 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 420 930 0 1 {name=l15 sig_type=std_logic lab=pl3n}
C {lab_pin.sym} 420 900 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPA3N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l17 sig_type=std_logic lab=BL3N}
C {lab_pin.sym} 380 1100 0 0 {name=l18 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 420 1070 0 1 {name=l19 sig_type=std_logic lab=pl3n}
C {lab_pin.sym} 420 1100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MS3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l21 sig_type=std_logic lab=pl3p}
C {lab_pin.sym} 580 1000 0 0 {name=l22 sig_type=std_logic lab=RD}
C {lab_pin.sym} 620 1030 0 1 {name=l23 sig_type=std_logic lab=pl3n}
C {lab_pin.sym} 620 1000 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {read, shorts the input plates so only differential charge moves} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2P model=cap_cmim w=1.8e-6 l=1.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l25 sig_type=std_logic lab=topp}
C {lab_pin.sym} 900 30 0 1 {name=l26 sig_type=std_logic lab=pl2p}
T {4 Cu of 1.8 um square, binary weight} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNA2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l27 sig_type=std_logic lab=BL2P}
C {lab_pin.sym} 1080 200 0 0 {name=l28 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 1120 230 0 1 {name=l29 sig_type=std_logic lab=pl2p}
C {lab_pin.sym} 1120 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 1140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MPA2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l31 sig_type=std_logic lab=BL2P}
C {lab_pin.sym} 1080 400 0 0 {name=l32 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 1120 370 0 1 {name=l33 sig_type=std_logic lab=pl2p}
C {lab_pin.sym} 1120 400 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=C2N model=cap_cmim w=1.8e-6 l=1.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l35 sig_type=std_logic lab=topn}
C {lab_pin.sym} 900 730 0 1 {name=l36 sig_type=std_logic lab=pl2n}
T {4 Cu of 1.8 um square, binary weight} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=MNA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l37 sig_type=std_logic lab=BL2N}
C {lab_pin.sym} 1080 900 0 0 {name=l38 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 1120 930 0 1 {name=l39 sig_type=std_logic lab=pl2n}
C {lab_pin.sym} 1120 900 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1100 0 0 {name=MPA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 1 {name=l41 sig_type=std_logic lab=BL2N}
C {lab_pin.sym} 1080 1100 0 0 {name=l42 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 1120 1070 0 1 {name=l43 sig_type=std_logic lab=pl2n}
C {lab_pin.sym} 1120 1100 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 1140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l45 sig_type=std_logic lab=pl2p}
C {lab_pin.sym} 1280 1000 0 0 {name=l46 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1320 1030 0 1 {name=l47 sig_type=std_logic lab=pl2n}
C {lab_pin.sym} 1320 1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {read, shorts the input plates so only differential charge moves} 1340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1P model=cap_cmim w=1.8e-6 l=1.8e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l49 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1600 30 0 1 {name=l50 sig_type=std_logic lab=pl1p}
T {2 Cu of 1.8 um square, binary weight} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l51 sig_type=std_logic lab=BL1P}
C {lab_pin.sym} 1780 200 0 0 {name=l52 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=pl1p}
C {lab_pin.sym} 1820 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPA1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l55 sig_type=std_logic lab=BL1P}
C {lab_pin.sym} 1780 400 0 0 {name=l56 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 1820 370 0 1 {name=l57 sig_type=std_logic lab=pl1p}
C {lab_pin.sym} 1820 400 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=C1N model=cap_cmim w=1.8e-6 l=1.8e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l59 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1600 730 0 1 {name=l60 sig_type=std_logic lab=pl1n}
T {2 Cu of 1.8 um square, binary weight} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MNA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l61 sig_type=std_logic lab=BL1N}
C {lab_pin.sym} 1780 900 0 0 {name=l62 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 1820 930 0 1 {name=l63 sig_type=std_logic lab=pl1n}
C {lab_pin.sym} 1820 900 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPA1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l65 sig_type=std_logic lab=BL1N}
C {lab_pin.sym} 1780 1100 0 0 {name=l66 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 1820 1070 0 1 {name=l67 sig_type=std_logic lab=pl1n}
C {lab_pin.sym} 1820 1100 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 1840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l69 sig_type=std_logic lab=pl1p}
C {lab_pin.sym} 1980 1000 0 0 {name=l70 sig_type=std_logic lab=RD}
C {lab_pin.sym} 2020 1030 0 1 {name=l71 sig_type=std_logic lab=pl1n}
C {lab_pin.sym} 2020 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {read, shorts the input plates so only differential charge moves} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=C0P model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l73 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2300 30 0 1 {name=l74 sig_type=std_logic lab=pl0p}
T {1 Cu of 1.8 um square, binary weight} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNA0P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l75 sig_type=std_logic lab=BL0P}
C {lab_pin.sym} 2480 200 0 0 {name=l76 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 2520 230 0 1 {name=l77 sig_type=std_logic lab=pl0p}
C {lab_pin.sym} 2520 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MPA0P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l79 sig_type=std_logic lab=BL0P}
C {lab_pin.sym} 2480 400 0 0 {name=l80 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 2520 370 0 1 {name=l81 sig_type=std_logic lab=pl0p}
C {lab_pin.sym} 2520 400 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 2540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 700 0 0 {name=C0N model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 670 0 1 {name=l83 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2300 730 0 1 {name=l84 sig_type=std_logic lab=pl0n}
T {1 Cu of 1.8 um square, binary weight} 2340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MNA0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 1 {name=l85 sig_type=std_logic lab=BL0N}
C {lab_pin.sym} 2480 900 0 0 {name=l86 sig_type=std_logic lab=ACQ}
C {lab_pin.sym} 2520 930 0 1 {name=l87 sig_type=std_logic lab=pl0n}
C {lab_pin.sym} 2520 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {acquire, width scales with the bit so RC and injection track its capacitance} 2540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1100 0 0 {name=MPA0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 1 {name=l89 sig_type=std_logic lab=BL0N}
C {lab_pin.sym} 2480 1100 0 0 {name=l90 sig_type=std_logic lab=ACQB}
C {lab_pin.sym} 2520 1070 0 1 {name=l91 sig_type=std_logic lab=pl0n}
C {lab_pin.sym} 2520 1100 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {acquire, PMOS half cancels the NMOS channel charge} 2540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l93 sig_type=std_logic lab=pl0p}
C {lab_pin.sym} 2680 1000 0 0 {name=l94 sig_type=std_logic lab=RD}
C {lab_pin.sym} 2720 1030 0 1 {name=l95 sig_type=std_logic lab=pl0n}
C {lab_pin.sym} 2720 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {read, shorts the input plates so only differential charge moves} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l97 sig_type=std_logic lab=topp}
C {lab_pin.sym} 180 1600 0 0 {name=l98 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 1630 0 1 {name=l99 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 220 1600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {top plate to VCMI, opens first, 0.9 V of drive at 0.2 V} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l101 sig_type=std_logic lab=topp}
C {lab_pin.sym} 880 1600 0 0 {name=l102 sig_type=std_logic lab=RD}
C {lab_pin.sym} 920 1630 0 1 {name=l103 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 920 1600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {read onto the bus, 0.6 kOhm against 75 fF, small drain on the bus} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l105 sig_type=std_logic lab=topn}
C {lab_pin.sym} 180 1900 0 0 {name=l106 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 220 1930 0 1 {name=l107 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 220 1900 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {top plate to VCMI, opens first, 0.9 V of drive at 0.2 V} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l109 sig_type=std_logic lab=topn}
C {lab_pin.sym} 880 1900 0 0 {name=l110 sig_type=std_logic lab=RD}
C {lab_pin.sym} 920 1930 0 1 {name=l111 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 920 1900 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {read onto the bus, 0.6 kOhm against 75 fF, small drain on the bus} 940 1940 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p113 lab=BL3P}
C {ipin.sym} -300 -160 0 0 {name=p114 lab=BL3N}
C {ipin.sym} -300 -120 0 0 {name=p115 lab=BL2P}
C {ipin.sym} -300 -80 0 0 {name=p116 lab=BL2N}
C {ipin.sym} -300 -40 0 0 {name=p117 lab=BL1P}
C {ipin.sym} -300 0 0 0 {name=p118 lab=BL1N}
C {ipin.sym} -300 40 0 0 {name=p119 lab=BL0P}
C {ipin.sym} -300 80 0 0 {name=p120 lab=BL0N}
C {ipin.sym} -300 120 0 0 {name=p121 lab=ACQ}
C {ipin.sym} -300 160 0 0 {name=p122 lab=ACQB}
C {ipin.sym} -300 200 0 0 {name=p123 lab=TOP}
C {ipin.sym} -300 240 0 0 {name=p124 lab=RD}
C {iopin.sym} -300 280 0 0 {name=p125 lab=VCMI}
C {iopin.sym} -300 320 0 0 {name=p126 lab=SUMP}
C {iopin.sym} -300 360 0 0 {name=p127 lab=SUMN}
C {iopin.sym} -300 400 0 0 {name=p128 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p129 lab=VSS}
