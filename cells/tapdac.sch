v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MPIS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l1 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {static code inverter, minimum load} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MNIS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MPIM3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -570 0 1 {name=l9 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 480 -600 0 0 {name=l10 sig_type=std_logic lab=M3}
C {lab_pin.sym} 520 -630 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {static code inverter, minimum load} 540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MNIM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l13 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=M3}
C {lab_pin.sym} 520 -370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPIM2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l17 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 780 -600 0 0 {name=l18 sig_type=std_logic lab=M2}
C {lab_pin.sym} 820 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {static code inverter, minimum load} 840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MNIM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l21 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 780 -400 0 0 {name=l22 sig_type=std_logic lab=M2}
C {lab_pin.sym} 820 -370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MPIM1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l25 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1080 -600 0 0 {name=l26 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1120 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {static code inverter, minimum load} 1140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MNIM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l29 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 1080 -400 0 0 {name=l30 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1120 -370 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPIM0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l33 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 1380 -600 0 0 {name=l34 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1420 -630 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {static code inverter, minimum load} 1440 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNIM0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l37 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 1380 -400 0 0 {name=l38 sig_type=std_logic lab=M0}
C {lab_pin.sym} 1420 -370 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MXPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l41 sig_type=std_logic lab=BUFP}
C {lab_pin.sym} 180 0 0 0 {name=l42 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 30 0 1 {name=l43 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sign cross, 150 Ohm in series with the four bit switches of this tap} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MXNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l45 sig_type=std_logic lab=BUFN}
C {lab_pin.sym} 480 0 0 0 {name=l46 sig_type=std_logic lab=S}
C {lab_pin.sym} 520 30 0 1 {name=l47 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MXNN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l49 sig_type=std_logic lab=BUFN}
C {lab_pin.sym} 780 0 0 0 {name=l50 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 30 0 1 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MXPN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l53 sig_type=std_logic lab=BUFP}
C {lab_pin.sym} 1080 0 0 0 {name=l54 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 30 0 1 {name=l55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1120 0 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l57 sig_type=std_logic lab=sp}
C {lab_pin.sym} 180 400 0 0 {name=l58 sig_type=std_logic lab=M3}
C {lab_pin.sym} 220 430 0 1 {name=l59 sig_type=std_logic lab=BL3P}
C {lab_pin.sym} 220 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {bit select, width follows the bit weight so every bit line settles alike} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MB3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 400 0 0 {name=l62 sig_type=std_logic lab=M3}
C {lab_pin.sym} 420 430 0 1 {name=l63 sig_type=std_logic lab=BL3N}
C {lab_pin.sym} 420 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l65 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 580 400 0 0 {name=l66 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 620 430 0 1 {name=l67 sig_type=std_logic lab=BL3P}
C {lab_pin.sym} 620 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {bit off, both plates to VCMS} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MC3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l69 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 780 400 0 0 {name=l70 sig_type=std_logic lab=m3b}
C {lab_pin.sym} 820 430 0 1 {name=l71 sig_type=std_logic lab=BL3N}
C {lab_pin.sym} 820 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l73 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1080 400 0 0 {name=l74 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1120 430 0 1 {name=l75 sig_type=std_logic lab=BL2P}
C {lab_pin.sym} 1120 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {bit select, width follows the bit weight so every bit line settles alike} 1140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l77 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 400 0 0 {name=l78 sig_type=std_logic lab=M2}
C {lab_pin.sym} 1320 430 0 1 {name=l79 sig_type=std_logic lab=BL2N}
C {lab_pin.sym} 1320 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l81 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1480 400 0 0 {name=l82 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 1520 430 0 1 {name=l83 sig_type=std_logic lab=BL2P}
C {lab_pin.sym} 1520 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {bit off, both plates to VCMS} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MC2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l85 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1680 400 0 0 {name=l86 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 1720 430 0 1 {name=l87 sig_type=std_logic lab=BL2N}
C {lab_pin.sym} 1720 400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MB1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l89 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1980 400 0 0 {name=l90 sig_type=std_logic lab=M1}
C {lab_pin.sym} 2020 430 0 1 {name=l91 sig_type=std_logic lab=BL1P}
C {lab_pin.sym} 2020 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {bit select, width follows the bit weight so every bit line settles alike} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l93 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2180 400 0 0 {name=l94 sig_type=std_logic lab=M1}
C {lab_pin.sym} 2220 430 0 1 {name=l95 sig_type=std_logic lab=BL1N}
C {lab_pin.sym} 2220 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MC1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l97 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2380 400 0 0 {name=l98 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2420 430 0 1 {name=l99 sig_type=std_logic lab=BL1P}
C {lab_pin.sym} 2420 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {bit off, both plates to VCMS} 2440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l101 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2580 400 0 0 {name=l102 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 2620 430 0 1 {name=l103 sig_type=std_logic lab=BL1N}
C {lab_pin.sym} 2620 400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 400 0 0 {name=MB0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 370 0 1 {name=l105 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2880 400 0 0 {name=l106 sig_type=std_logic lab=M0}
C {lab_pin.sym} 2920 430 0 1 {name=l107 sig_type=std_logic lab=BL0P}
C {lab_pin.sym} 2920 400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {bit select, width follows the bit weight so every bit line settles alike} 2940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 400 0 0 {name=MB0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l109 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3080 400 0 0 {name=l110 sig_type=std_logic lab=M0}
C {lab_pin.sym} 3120 430 0 1 {name=l111 sig_type=std_logic lab=BL0N}
C {lab_pin.sym} 3120 400 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 400 0 0 {name=MC0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l113 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 3280 400 0 0 {name=l114 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 3320 430 0 1 {name=l115 sig_type=std_logic lab=BL0P}
C {lab_pin.sym} 3320 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {bit off, both plates to VCMS} 3340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MC0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l117 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 3480 400 0 0 {name=l118 sig_type=std_logic lab=m0b}
C {lab_pin.sym} 3520 430 0 1 {name=l119 sig_type=std_logic lab=BL0N}
C {lab_pin.sym} 3520 400 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NMOS pass switches only: every switched level lies between 0.1 and 0.65 V, where the NMOS has at least 0.45 V of drive at 1.08 V} 200 -800 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p121 lab=BUFP}
C {ipin.sym} -300 -160 0 0 {name=p122 lab=BUFN}
C {ipin.sym} -300 -120 0 0 {name=p123 lab=VCMS}
C {ipin.sym} -300 -80 0 0 {name=p124 lab=S}
C {ipin.sym} -300 -40 0 0 {name=p125 lab=M3}
C {ipin.sym} -300 0 0 0 {name=p126 lab=M2}
C {ipin.sym} -300 40 0 0 {name=p127 lab=M1}
C {ipin.sym} -300 80 0 0 {name=p128 lab=M0}
C {opin.sym} -300 120 0 0 {name=p129 lab=BL3P}
C {opin.sym} -300 160 0 0 {name=p130 lab=BL3N}
C {opin.sym} -300 200 0 0 {name=p131 lab=BL2P}
C {opin.sym} -300 240 0 0 {name=p132 lab=BL2N}
C {opin.sym} -300 280 0 0 {name=p133 lab=BL1P}
C {opin.sym} -300 320 0 0 {name=p134 lab=BL1N}
C {opin.sym} -300 360 0 0 {name=p135 lab=BL0P}
C {opin.sym} -300 400 0 0 {name=p136 lab=BL0N}
C {iopin.sym} -300 440 0 0 {name=p137 lab=VDD}
C {iopin.sym} -300 480 0 0 {name=p138 lab=VSS}
