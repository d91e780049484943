v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase switched-capacitor CMFB. The sense capacitors hold the outputs' mean against CMC.} 0 -460 0 0 0.3 0.3 {}
T {In AMP the refresh capacitors take VOCM and CMR, in RST they join the sense capacitors.} 0 -420 0 0 0.3 0.3 {}
T {CMC steers a third of the output current. In RST a transmission gate shorts OUTP to OUTN.} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSENP model=cap_cmim w=1.8e-6 l=1.8e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OUTP}
T {sense, 22 Cu, divider 0.40 to 0.44 over the corners with the 32 um gates and the switches} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSENN model=cap_cmim w=1.8e-6 l=1.8e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=OUTN}
T {sense, matched to CSENP} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CREFP model=cap_cmim w=1.8e-6 l=1.8e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l5 sig_type=std_logic lab=refp}
C {lab_pin.sym} 800 30 0 1 {name=l6 sig_type=std_logic lab=rbotp}
T {refresh, 22 Cu, Cr/Cs = 1 halves the error at each exchange} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CREFN model=cap_cmim w=1.8e-6 l=1.8e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1200 30 0 1 {name=l8 sig_type=std_logic lab=rbotn}
T {refresh, matched to CREFP} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {AMP inverter, 0.2 ns into the 80 um of PMOS gates on ss_cold} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l13 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 380 300 0 0 {name=l14 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {AMP inverter, NMOS at half the PMOS width} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MIRP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 330 0 1 {name=l19 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {RST inverter, 0.14 ns into the share gates and the short on ss_cold} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MIRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l21 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1180 300 0 0 {name=l22 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {RST inverter, NMOS at half the PMOS width} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=refp}
C {lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {refresh, 7.1 kOhm worst on ss_cold, 0.80 ns with Cr} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPA1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l29 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 420 630 0 1 {name=l31 sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 600 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS half} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNA2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l33 sig_type=std_logic lab=rbotp}
C {lab_pin.sym} 780 600 0 0 {name=l34 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 820 630 0 1 {name=l35 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 820 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {refresh, 7.1 kOhm worst on ss_cold, 0.80 ns with Cr} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPA2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l37 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 1220 630 0 1 {name=l39 sig_type=std_logic lab=rbotp}
C {lab_pin.sym} 1220 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {PMOS half} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNA3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l41 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1580 600 0 0 {name=l42 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 1620 630 0 1 {name=l43 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1620 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {refresh, 7.1 kOhm worst on ss_cold, 0.80 ns with Cr} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPA3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l45 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1980 600 0 0 {name=l46 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 2020 630 0 1 {name=l47 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2020 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {PMOS half} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNA4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l49 sig_type=std_logic lab=rbotn}
C {lab_pin.sym} 2380 600 0 0 {name=l50 sig_type=std_logic lab=AMP}
C {lab_pin.sym} 2420 630 0 1 {name=l51 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2420 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {refresh, 7.1 kOhm worst on ss_cold, 0.80 ns with Cr} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MPA4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l53 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2780 600 0 0 {name=l54 sig_type=std_logic lab=ampb}
C {lab_pin.sym} 2820 630 0 1 {name=l55 sig_type=std_logic lab=rbotn}
C {lab_pin.sym} 2820 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {PMOS half} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNR1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 sig_type=std_logic lab=refp}
C {lab_pin.sym} -20 900 0 0 {name=l58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {share, as the refresh gates} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPR1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l61 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 380 900 0 0 {name=l62 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 930 0 1 {name=l63 sig_type=std_logic lab=refp}
C {lab_pin.sym} 420 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {PMOS half} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNR2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l65 sig_type=std_logic lab=rbotp}
C {lab_pin.sym} 780 900 0 0 {name=l66 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 930 0 1 {name=l67 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 900 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {share, as the refresh gates} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPR2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 900 0 0 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 930 0 1 {name=l71 sig_type=std_logic lab=rbotp}
C {lab_pin.sym} 1220 900 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {PMOS half} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNR3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l73 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1580 900 0 0 {name=l74 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 930 0 1 {name=l75 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1620 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {share, as the refresh gates} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPR3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l77 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1980 900 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2020 930 0 1 {name=l79 sig_type=std_logic lab=refn}
C {lab_pin.sym} 2020 900 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {PMOS half} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNR4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l81 sig_type=std_logic lab=rbotn}
C {lab_pin.sym} 2380 900 0 0 {name=l82 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2420 930 0 1 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2420 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {share, as the refresh gates} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MPR4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l85 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2780 900 0 0 {name=l86 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2820 930 0 1 {name=l87 sig_type=std_logic lab=rbotn}
C {lab_pin.sym} 2820 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {PMOS half} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSHN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {output short, 0.55 kOhm at 0.4 V on ss_cold} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSHP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {PMOS half of the short} 440 1240 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p100 lab=OUTP}
C {iopin.sym} -300 -160 0 0 {name=p101 lab=OUTN}
C {opin.sym} -300 -120 0 0 {name=p102 lab=CMC}
C {ipin.sym} -300 -80 0 0 {name=p103 lab=CMR}
C {ipin.sym} -300 -40 0 0 {name=p104 lab=VOCM}
C {ipin.sym} -300 0 0 0 {name=p105 lab=AMP}
C {ipin.sym} -300 40 0 0 {name=p106 lab=RST}
C {iopin.sym} -300 80 0 0 {name=p107 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p108 lab=VSS}
