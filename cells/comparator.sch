v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCALP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {CAL inverter, drives both enable gates} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCALN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {CAL inverter} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MSELP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l9 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {SEL inverter, one NOR input} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSELN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l13 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1980 0 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 2020 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {SEL inverter} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MNORAP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l17 sig_type=std_logic lab=nora1}
C {lab_pin.sym} 2580 0 0 0 {name=l18 sig_type=std_logic lab=calb}
C {lab_pin.sym} 2620 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {enable pull-up, three in series, wide so tracking starts soon after the late strobe} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MNORAP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l21 sig_type=std_logic lab=nora2}
C {lab_pin.sym} 3180 0 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 3220 -30 0 1 {name=l23 sig_type=std_logic lab=nora1}
C {lab_pin.sym} 3220 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {enable pull-up, three in series, wide so tracking starts soon after the late strobe} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MNORAP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 sig_type=std_logic lab=ena}
C {lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 220 370 0 1 {name=l27 sig_type=std_logic lab=nora2}
C {lab_pin.sym} 220 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {enable pull-up, cut off by the late strobe about 80 ps after STROBE} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNORAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=ena}
C {lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=calb}
C {lab_pin.sym} 820 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {enable pull-down, static input} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNORAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l33 sig_type=std_logic lab=ena}
C {lab_pin.sym} 1380 400 0 0 {name=l34 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1420 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {enable pull-down, static input} 1440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNORAN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l37 sig_type=std_logic lab=ena}
C {lab_pin.sym} 1980 400 0 0 {name=l38 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2020 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {opens the sampling switch one gate after STROBE, strong enough to win against the pull-up until the late strobe cuts it off} 2040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNORAN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l41 sig_type=std_logic lab=ena}
C {lab_pin.sym} 2580 400 0 0 {name=l42 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 2620 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {keeps the switch open until the pair and latch have reset} 2640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MNORBP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 430 0 1 {name=l45 sig_type=std_logic lab=norb1}
C {lab_pin.sym} 3180 400 0 0 {name=l46 sig_type=std_logic lab=calb}
C {lab_pin.sym} 3220 370 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {enable pull-up, three in series, wide so tracking starts soon after the late strobe} 3240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MNORBP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l49 sig_type=std_logic lab=norb2}
C {lab_pin.sym} 180 800 0 0 {name=l50 sig_type=std_logic lab=selb}
C {lab_pin.sym} 220 770 0 1 {name=l51 sig_type=std_logic lab=norb1}
C {lab_pin.sym} 220 800 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {enable pull-up, three in series, wide so tracking starts soon after the late strobe} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MNORBP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 780 800 0 0 {name=l54 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 820 770 0 1 {name=l55 sig_type=std_logic lab=norb2}
C {lab_pin.sym} 820 800 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {enable pull-up, cut off by the late strobe about 80 ps after STROBE} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNORBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l57 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1380 800 0 0 {name=l58 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1420 830 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {enable pull-down, static input} 1440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNORBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1980 800 0 0 {name=l62 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2020 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {enable pull-down, static input} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MNORBN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l65 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2580 800 0 0 {name=l66 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 2620 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {opens the sampling switch one gate after STROBE, strong enough to win against the pull-up until the late strobe cuts it off} 2640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MNORBN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3180 800 0 0 {name=l70 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 3220 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {keeps the switch open until the pair and latch have reset} 3240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MMUXAPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l73 sig_type=std_logic lab=INAP}
C {lab_pin.sym} 180 1200 0 0 {name=l74 sig_type=std_logic lab=ena}
C {lab_pin.sym} 220 1230 0 1 {name=l75 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {sampling switch, NMOS alone since a PMOS half passes under 1 % of the current at the 0.4 V output level, tracks the held node in about 0.3 ns at ss_cold} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MMUXANN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l77 sig_type=std_logic lab=INAN}
C {lab_pin.sym} 780 1200 0 0 {name=l78 sig_type=std_logic lab=ena}
C {lab_pin.sym} 820 1230 0 1 {name=l79 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {sampling switch, NMOS alone since a PMOS half passes under 1 % of the current at the 0.4 V output level, tracks the held node in about 0.3 ns at ss_cold} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MMUXBPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l81 sig_type=std_logic lab=INBP}
C {lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1230 0 1 {name=l83 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {sampling switch, NMOS alone since a PMOS half passes under 1 % of the current at the 0.4 V output level, tracks the held node in about 0.3 ns at ss_cold} 1440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MMUXBNN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l85 sig_type=std_logic lab=INBN}
C {lab_pin.sym} 1980 1200 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1230 0 1 {name=l87 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {sampling switch, NMOS alone since a PMOS half passes under 1 % of the current at the 0.4 V output level, tracks the held node in about 0.3 ns at ss_cold} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1200 0 0 {name=CHOLDP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 1 {name=l89 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2600 1230 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {hold capacitor, 150 fF, about 330 fF with the pair's gate and the neutralization and common-mode caps, a larger one would not settle in the tracking window at ss_cold} 2640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1200 0 0 {name=CHOLDN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 1 {name=l91 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3200 1230 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {hold capacitor, 150 fF, about 330 fF with the pair's gate and the neutralization and common-mode caps, a larger one would not settle in the tracking window at ss_cold} 3240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MEQUALP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l93 sig_type=std_logic lab=equalize1}
C {lab_pin.sym} 180 1600 0 0 {name=l94 sig_type=std_logic lab=ena}
C {lab_pin.sym} 220 1570 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1600 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {equalize pull-up, slow is fine, the gap before tracking lasts 0.3 ns or more} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MEQUALP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l97 sig_type=std_logic lab=equalize2}
C {lab_pin.sym} 780 1600 0 0 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 1570 0 1 {name=l99 sig_type=std_logic lab=equalize1}
C {lab_pin.sym} 820 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {equalize pull-up, slow is fine, the gap before tracking lasts 0.3 ns or more} 840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=MEQUALP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 1 {name=l101 sig_type=std_logic lab=equalize}
C {lab_pin.sym} 1380 1600 0 0 {name=l102 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 1420 1570 0 1 {name=l103 sig_type=std_logic lab=equalize2}
C {lab_pin.sym} 1420 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {equalize pull-up, slow is fine, the gap before tracking lasts 0.3 ns or more} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MEQUALN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l105 sig_type=std_logic lab=equalize}
C {lab_pin.sym} 1980 1600 0 0 {name=l106 sig_type=std_logic lab=ena}
C {lab_pin.sym} 2020 1630 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {stops equalizing as an enable passes 0.4 V, well before the sampling switch conducts} 2040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MEQUALN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l109 sig_type=std_logic lab=equalize}
C {lab_pin.sym} 2580 1600 0 0 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2620 1630 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1600 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {stops equalizing as an enable passes 0.4 V, well before the sampling switch conducts} 2640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1600 0 0 {name=MEQUALN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1570 0 1 {name=l113 sig_type=std_logic lab=equalize}
C {lab_pin.sym} 3180 1600 0 0 {name=l114 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 3220 1630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {no equalizing while STROBE is high} 3240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MEQUAL l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l117 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 2000 0 0 {name=l118 sig_type=std_logic lab=equalize}
C {lab_pin.sym} 220 2030 0 1 {name=l119 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 2000 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {equalizer, clears the last difference before tracking, so the selected output is kicked only in proportion to its own value} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CNEUTP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l121 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 2030 0 1 {name=l122 sig_type=std_logic lab=intp}
T {about 25 fF to the far drain, cancels the pair's drain-gate coupling, which took half the held difference during integration} 840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2000 0 0 {name=CNEUTN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 1 {name=l123 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1400 2030 0 1 {name=l124 sig_type=std_logic lab=intn}
T {about 25 fF to the far drain, cancels the pair's drain-gate coupling, which took half the held difference during integration} 1440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CCMP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 1 {name=l125 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2000 2030 0 1 {name=l126 sig_type=std_logic lab=strobeb}
T {about 38 fF from strobeb, pulls the held common mode down as the tail turns on, so the pair keeps its gate drive at ss_cold} 2040 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2000 0 0 {name=CCMN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1970 0 1 {name=l127 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2600 2030 0 1 {name=l128 sig_type=std_logic lab=strobeb}
T {about 38 fF from strobeb, pulls the held common mode down as the tail turns on, so the pair keeps its gate drive at ss_cold} 2640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2000 0 0 {name=MSTBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2030 0 1 {name=l129 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 3180 2000 0 0 {name=l130 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 3220 1970 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {drives the 36 um tail gate, four discharge gates and the common-mode caps} 3240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MSTBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l133 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 180 2400 0 0 {name=l134 sig_type=std_logic lab=STROBE}
C {lab_pin.sym} 220 2430 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2400 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {drives the 36 um tail gate, four discharge gates and the common-mode caps} 240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MLATEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2430 0 1 {name=l137 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 780 2400 0 0 {name=l138 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 820 2370 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2400 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {late strobe, a light load on strobeb} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MLATEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l141 sig_type=std_logic lab=strobelate}
C {lab_pin.sym} 1380 2400 0 0 {name=l142 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1420 2430 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {late strobe} 1440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MTAIL l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l145 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 2400 0 0 {name=l146 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 2020 2370 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2400 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {tail switch, half the pair width so the pair keeps its gate drive at ss_cold} 2040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=MINP l=0.2u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2430 0 1 {name=l149 sig_type=std_logic lab=intp}
C {lab_pin.sym} 2580 2400 0 0 {name=l150 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2620 2370 0 1 {name=l151 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2620 2400 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {input pair, PMOS for 0.6 V of gate drive at a 0.45 V input, width sets the ss_cold integration time} 2640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 2400 0 0 {name=MINN l=0.2u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2430 0 1 {name=l153 sig_type=std_logic lab=intn}
C {lab_pin.sym} 3180 2400 0 0 {name=l154 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3220 2370 0 1 {name=l155 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3220 2400 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {input pair, PMOS for 0.6 V of gate drive at a 0.45 V input, width sets the ss_cold integration time} 3240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=CINTP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2770 0 1 {name=l157 sig_type=std_logic lab=intp}
C {lab_pin.sym} 200 2830 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {integration capacitor, about 150 fF, its charge sets the noise at ff_hot} 240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2800 0 0 {name=CINTN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l159 sig_type=std_logic lab=intn}
C {lab_pin.sym} 800 2830 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {integration capacitor, about 150 fF, its charge sets the noise at ff_hot} 840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2800 0 0 {name=MLPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 1 {name=l161 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 1380 2800 0 0 {name=l162 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1420 2770 0 1 {name=l163 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1420 2800 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {latch PMOS, regeneration gm, source on the integration node} 1440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MLPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 1 {name=l165 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1980 2800 0 0 {name=l166 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 2020 2770 0 1 {name=l167 sig_type=std_logic lab=intn}
C {lab_pin.sym} 2020 2800 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {latch PMOS, regeneration gm, source on the integration node} 2040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2800 0 0 {name=MLNP l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2770 0 1 {name=l169 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 2580 2800 0 0 {name=l170 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 2620 2830 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2800 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {latch NMOS, 0.4 um for its lower Vth, the latch stack is tight at ss_cold} 2640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2800 0 0 {name=MLNN l=0.4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2770 0 1 {name=l173 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 3180 2800 0 0 {name=l174 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 3220 2830 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 2800 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {latch NMOS, 0.4 um for its lower Vth, the latch stack is tight at ss_cold} 3240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=MPREINTP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l177 sig_type=std_logic lab=intp}
C {lab_pin.sym} 180 3200 0 0 {name=l178 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 220 3230 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3200 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {discharge to VSS while STROBE is low, wide so the reset ends before the sampling switch closes} 240 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MPREINTN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l181 sig_type=std_logic lab=intn}
C {lab_pin.sym} 780 3200 0 0 {name=l182 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 820 3230 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3200 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {discharge to VSS while STROBE is low, wide so the reset ends before the sampling switch closes} 840 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MPRELATCHP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 1 {name=l185 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 1380 3200 0 0 {name=l186 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1420 3230 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3200 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {discharge to VSS while STROBE is low, wide so the reset ends before the sampling switch closes} 1440 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MPRELATCHN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 1 {name=l189 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 1980 3200 0 0 {name=l190 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 2020 3230 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 3200 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {discharge to VSS while STROBE is low, wide so the reset ends before the sampling switch closes} 2040 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3200 0 0 {name=MSETPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3230 0 1 {name=l193 sig_type=std_logic lab=setpb}
C {lab_pin.sym} 2580 3200 0 0 {name=l194 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 2620 3170 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 3200 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {low threshold, trips early on the rising latch node} 2640 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3200 0 0 {name=MSETPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3170 0 1 {name=l197 sig_type=std_logic lab=setpb}
C {lab_pin.sym} 3180 3200 0 0 {name=l198 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 3220 3230 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 3200 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {low threshold, trips early on the rising latch node} 3240 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=MSETNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l201 sig_type=std_logic lab=setnb}
C {lab_pin.sym} 180 3600 0 0 {name=l202 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 220 3570 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3600 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {low threshold, trips early on the rising latch node} 240 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MSETNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 1 {name=l205 sig_type=std_logic lab=setnb}
C {lab_pin.sym} 780 3600 0 0 {name=l206 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 820 3630 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3600 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {low threshold, trips early on the rising latch node} 840 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3600 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3630 0 1 {name=l209 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 3600 0 0 {name=l210 sig_type=std_logic lab=setnb}
C {lab_pin.sym} 1420 3570 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3600 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {NAND latch} 1440 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3600 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3630 0 1 {name=l213 sig_type=std_logic lab=q}
C {lab_pin.sym} 1980 3600 0 0 {name=l214 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 3570 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3600 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {NAND latch} 2040 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3600 0 0 {name=MQN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3570 0 1 {name=l217 sig_type=std_logic lab=q}
C {lab_pin.sym} 2580 3600 0 0 {name=l218 sig_type=std_logic lab=setnb}
C {lab_pin.sym} 2620 3630 0 1 {name=l219 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 2620 3600 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {NAND latch, series pull-down doubled} 2640 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3600 0 0 {name=MQN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3570 0 1 {name=l221 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 3180 3600 0 0 {name=l222 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3220 3630 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 3600 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {NAND latch, series pull-down doubled} 3240 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4000 0 0 {name=MQBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4030 0 1 {name=l225 sig_type=std_logic lab=qb}
C {lab_pin.sym} 180 4000 0 0 {name=l226 sig_type=std_logic lab=setpb}
C {lab_pin.sym} 220 3970 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 4000 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {NAND latch} 240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=MQBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4030 0 1 {name=l229 sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 4000 0 0 {name=l230 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 3970 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 4000 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {NAND latch} 840 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4000 0 0 {name=MQBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3970 0 1 {name=l233 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 4000 0 0 {name=l234 sig_type=std_logic lab=setpb}
C {lab_pin.sym} 1420 4030 0 1 {name=l235 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 1420 4000 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {NAND latch, series pull-down doubled} 1440 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4000 0 0 {name=MQBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 1 {name=l237 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 1980 4000 0 0 {name=l238 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 4030 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 4000 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {NAND latch, series pull-down doubled} 2040 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 4000 0 0 {name=MOUTP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 4030 0 1 {name=l241 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 2580 4000 0 0 {name=l242 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 3970 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 4000 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {output inverter, drives the logic input and its wire} 2640 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 4000 0 0 {name=MOUTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3970 0 1 {name=l245 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 3180 4000 0 0 {name=l246 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3220 4030 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 4000 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {output inverter} 3240 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4400 0 0 {name=MDUMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4430 0 1 {name=l249 sig_type=std_logic lab=qbuf}
C {lab_pin.sym} 180 4400 0 0 {name=l250 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 4370 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 4400 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {dummy inverter, balances the latch load} 240 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=MDUMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4370 0 1 {name=l253 sig_type=std_logic lab=qbuf}
C {lab_pin.sym} 780 4400 0 0 {name=l254 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 4430 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 4400 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {dummy inverter} 840 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4400 0 0 {name=CWINP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 4370 0 1 {name=l257 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1400 4430 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {wire estimate} 1440 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4400 0 0 {name=CWINN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 4370 0 1 {name=l259 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2000 4430 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {wire estimate} 2040 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 4400 0 0 {name=CWINTP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 4370 0 1 {name=l261 sig_type=std_logic lab=intp}
C {lab_pin.sym} 2600 4430 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 4400 0 0 {name=CWINTN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 4370 0 1 {name=l263 sig_type=std_logic lab=intn}
C {lab_pin.sym} 3200 4430 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {wire estimate} 3240 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 4800 0 0 {name=CWLATCHP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 4770 0 1 {name=l265 sig_type=std_logic lab=latchp}
C {lab_pin.sym} 200 4830 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {wire estimate} 240 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4800 0 0 {name=CWLATCHN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 4770 0 1 {name=l267 sig_type=std_logic lab=latchn}
C {lab_pin.sym} 800 4830 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {wire estimate} 840 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 4800 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 4770 0 1 {name=l269 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 4830 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {wire estimate} 1440 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4800 0 0 {name=CWSTROBEB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 4770 0 1 {name=l271 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 2000 4830 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {wire estimate} 2040 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 4800 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 4770 0 1 {name=l273 sig_type=std_logic lab=q}
C {lab_pin.sym} 2600 4830 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {wire estimate} 2640 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 4800 0 0 {name=CWQB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 4770 0 1 {name=l275 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3200 4830 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {wire estimate} 3240 4840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 5200 0 0 {name=CWCOMP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 5170 0 1 {name=l277 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 200 5230 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {wire estimate} 240 5240 0 0 0.2 0.2 {}
C {ipin.sym} -300 -400 0 0 {name=p279 lab=INAP}
C {ipin.sym} -300 -360 0 0 {name=p280 lab=INAN}
C {ipin.sym} -300 -320 0 0 {name=p281 lab=INBP}
C {ipin.sym} -300 -280 0 0 {name=p282 lab=INBN}
C {ipin.sym} -300 -240 0 0 {name=p283 lab=SEL}
C {ipin.sym} -300 -200 0 0 {name=p284 lab=CAL}
C {ipin.sym} -300 -160 0 0 {name=p285 lab=STROBE}
C {opin.sym} -300 -120 0 0 {name=p286 lab=COMP}
C {iopin.sym} -300 -80 0 0 {name=p287 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p288 lab=VSS}
