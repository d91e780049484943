v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {CAL inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {CAL inverter} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1380 0 0 0 {name=l10 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1420 30 0 1 {name=l11 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 1420 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input switch, NMOS half} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2080 0 0 0 {name=l14 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2120 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input switch, PMOS carries 0.85 V} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2780 0 0 0 {name=l18 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2820 30 0 1 {name=l19 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {VICM switch, NMOS half} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l21 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 3480 0 0 0 {name=l22 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 3520 -30 0 1 {name=l23 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 3520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {VICM switch, PMOS half} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {input switch, NMOS half} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l29 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 300 0 0 {name=l30 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 720 270 0 1 {name=l31 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 720 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {input switch, PMOS carries 0.85 V} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1420 330 0 1 {name=l35 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 1420 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {VICM switch, NMOS half} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l37 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2080 300 0 0 {name=l38 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2120 270 0 1 {name=l39 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2120 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {VICM switch, PMOS half} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MFP l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l42 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2820 330 0 1 {name=l43 sig_type=std_logic lab=BUFP}
C {lab_pin.sym} 2820 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {follower, output 0.35 V at 250 uA} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MTP l=0.5u w=1u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l45 sig_type=std_logic lab=BUFP}
C {lab_pin.sym} 3480 300 0 0 {name=l46 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 3520 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {tail, 28 NBIAS units give 250 uA at a 0.35 V drain} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MFN l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=BUFN}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {follower, output 0.35 V at 250 uA} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MTN l=0.5u w=1u ng=1 m=28 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l53 sig_type=std_logic lab=BUFN}
C {lab_pin.sym} 680 600 0 0 {name=l54 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 720 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {tail, 28 NBIAS units give 250 uA at a 0.35 V drain} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RICP w=0.5u l=98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l5001 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1400 630 0 1 {name=l5002 sig_type=std_logic lab=VICM}
T {50 kOhm, VICM is the input's own common mode} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RICN w=0.5u l=98u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 1 {name=l5003 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2100 630 0 1 {name=l5004 sig_type=std_logic lab=VICM}
T {50 kOhm, matched to RICP} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CICM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l5005 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2800 630 0 1 {name=l5006 sig_type=std_logic lab=VSS}
T {1.4 pF, 34 ns with the 25 kOhm pair} 2840 640 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p57 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p58 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p59 lab=VICM}
C {ipin.sym} -400 -180 0 0 {name=p60 lab=CAL}
C {ipin.sym} -400 -140 0 0 {name=p61 lab=NBIAS}
C {opin.sym} -400 -100 0 0 {name=p62 lab=BUFP}
C {opin.sym} -400 -60 0 0 {name=p63 lab=BUFN}
C {iopin.sym} -400 -20 0 0 {name=p64 lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p65 lab=VSS}
