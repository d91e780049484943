v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ncore}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit NMOS diode of the core, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=degen}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {4x the diode, gm of MN1 set by RS} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RS w=1u l=47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l9 sig_type=std_logic lab=degen}
C {lab_pin.sym} 1400 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {rppd degeneration, gm = 1/RS, 10 uA at tt} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l11 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 2080 0 0 0 {name=l12 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {unit PMOS diode of the core} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l15 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 2780 0 0 0 {name=l16 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 2820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {unit PMOS, copies the current into MN1} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l19 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 3480 0 0 0 {name=l20 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 3520 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {unit copy feeding the NBIAS diode} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {unit NMOS diode, NBIAS for the mirrors} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l27 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 680 300 0 0 {name=l28 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 720 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {unit copy feeding the PBIAS diode} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MP6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l31 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1380 300 0 0 {name=l32 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {unit PMOS diode, PBIAS for the mirrors} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MPEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 1 {name=l35 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2080 300 0 0 {name=l36 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {enable inverter} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2780 300 0 0 {name=l40 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2820 330 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {enable inverter} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 1 {name=l43 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 3480 300 0 0 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3520 270 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 300 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {holds the core off in power-down} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=ncore}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {holds the core off in power-down} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l51 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 680 600 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 600 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {holds PBIAS at VDD in power-down} 740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MND2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l55 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1380 600 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {holds NBIAS at VSS in power-down} 1440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MPS l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l59 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2080 600 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 570 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 600 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {weak pull-up, about 0.5 uA, off in power-down} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l63 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2780 600 0 0 {name=l64 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 2820 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {releases kick near the operating point} 2840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MNSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l67 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3480 600 0 0 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {holds kick low in power-down} 3540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 sig_type=std_logic lab=pcore}
C {lab_pin.sym} -20 900 0 0 {name=l72 sig_type=std_logic lab=kick}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 20 900 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {start-up injector, off once kick falls} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 900 0 0 {name=MPK l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l75 sig_type=std_logic lab=ready}
C {lab_pin.sym} 680 900 0 0 {name=l76 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 720 870 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {two unit copies, about 20 uA against the half-current sink} 740 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNK l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l79 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1380 900 0 0 {name=l80 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1420 930 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {half-current copy, ready rises only while the core runs} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNKL l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l83 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2080 900 0 0 {name=l84 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 930 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {leak, holds ready low in the zero-current state} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNKD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l87 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2780 900 0 0 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 930 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 900 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {holds ready low in power-down} 2840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 900 0 0 {name=CK model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 1 {name=l91 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3500 930 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {1.9 pF, holds BIASOK back until the current has settled} 3540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l93 sig_type=std_logic lab=readyb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {small inverter, slow input ramp} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l97 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 680 1200 0 0 {name=l98 sig_type=std_logic lab=ready}
C {lab_pin.sym} 720 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {small inverter, slow input ramp} 740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l101 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 1380 1200 0 0 {name=l102 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1420 1170 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {output inverter} 1440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l105 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 2080 1200 0 0 {name=l106 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 2120 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {output inverter} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPL l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l109 sig_type=std_logic lab=ladtop}
C {lab_pin.sym} 2780 1200 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 1170 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1200 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {ladder gate, off in power-down} 2840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1200 0 0 {name=RL1 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1170 0 1 {name=l113 sig_type=std_logic lab=lad1}
C {lab_pin.sym} 3500 1230 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {ladder unit, 230 Ohm} 3540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RL2 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l115 sig_type=std_logic lab=lad2}
C {lab_pin.sym} 0 1530 0 1 {name=l116 sig_type=std_logic lab=lad1}
T {ladder unit, 230 Ohm} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1500 0 0 {name=RL3 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1470 0 1 {name=l117 sig_type=std_logic lab=lad3}
C {lab_pin.sym} 700 1530 0 1 {name=l118 sig_type=std_logic lab=lad2}
T {ladder unit, 230 Ohm} 740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1500 0 0 {name=RL4 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1470 0 1 {name=l119 sig_type=std_logic lab=lad4}
C {lab_pin.sym} 1400 1530 0 1 {name=l120 sig_type=std_logic lab=lad3}
T {ladder unit, 230 Ohm} 1440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RL5 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 1 {name=l121 sig_type=std_logic lab=lad5}
C {lab_pin.sym} 2100 1530 0 1 {name=l122 sig_type=std_logic lab=lad4}
T {ladder unit, 230 Ohm} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=RL6 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1470 0 1 {name=l123 sig_type=std_logic lab=lad6}
C {lab_pin.sym} 2800 1530 0 1 {name=l124 sig_type=std_logic lab=lad5}
T {ladder unit, 230 Ohm} 2840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1500 0 0 {name=RL7 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1470 0 1 {name=l125 sig_type=std_logic lab=lad7}
C {lab_pin.sym} 3500 1530 0 1 {name=l126 sig_type=std_logic lab=lad6}
T {ladder unit, 230 Ohm} 3540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RL8 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l127 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 1830 0 1 {name=l128 sig_type=std_logic lab=lad7}
T {ladder unit, 230 Ohm} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1800 0 0 {name=RL9 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1770 0 1 {name=l129 sig_type=std_logic lab=lad9}
C {lab_pin.sym} 700 1830 0 1 {name=l130 sig_type=std_logic lab=VCMI}
T {ladder unit, 230 Ohm} 740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1800 0 0 {name=RL10 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1770 0 1 {name=l131 sig_type=std_logic lab=VTRL}
C {lab_pin.sym} 1400 1830 0 1 {name=l132 sig_type=std_logic lab=lad9}
T {ladder unit, 230 Ohm} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=RL11 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l133 sig_type=std_logic lab=lad11}
C {lab_pin.sym} 2100 1830 0 1 {name=l134 sig_type=std_logic lab=VTRL}
T {ladder unit, 230 Ohm} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=RL12 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1770 0 1 {name=l135 sig_type=std_logic lab=lad12}
C {lab_pin.sym} 2800 1830 0 1 {name=l136 sig_type=std_logic lab=lad11}
T {ladder unit, 230 Ohm} 2840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1800 0 0 {name=RL13 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1770 0 1 {name=l137 sig_type=std_logic lab=lad13}
C {lab_pin.sym} 3500 1830 0 1 {name=l138 sig_type=std_logic lab=lad12}
T {ladder unit, 230 Ohm} 3540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RL14 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l139 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 0 2130 0 1 {name=l140 sig_type=std_logic lab=lad13}
T {ladder unit, 230 Ohm} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2100 0 0 {name=RL15 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2070 0 1 {name=l141 sig_type=std_logic lab=VTRH}
C {lab_pin.sym} 700 2130 0 1 {name=l142 sig_type=std_logic lab=VCMS}
T {ladder unit, 230 Ohm} 740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2100 0 0 {name=RL16 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2070 0 1 {name=l143 sig_type=std_logic lab=lad16}
C {lab_pin.sym} 1400 2130 0 1 {name=l144 sig_type=std_logic lab=VTRH}
T {ladder unit, 230 Ohm} 1440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=RL17 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2070 0 1 {name=l145 sig_type=std_logic lab=lad17}
C {lab_pin.sym} 2100 2130 0 1 {name=l146 sig_type=std_logic lab=lad16}
T {ladder unit, 230 Ohm} 2140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2100 0 0 {name=RL18 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2070 0 1 {name=l147 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2800 2130 0 1 {name=l148 sig_type=std_logic lab=lad17}
T {ladder unit, 230 Ohm} 2840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2100 0 0 {name=RL19 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2070 0 1 {name=l149 sig_type=std_logic lab=lad19}
C {lab_pin.sym} 3500 2130 0 1 {name=l150 sig_type=std_logic lab=VOCM}
T {ladder unit, 230 Ohm} 3540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RL20 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l151 sig_type=std_logic lab=lad20}
C {lab_pin.sym} 0 2430 0 1 {name=l152 sig_type=std_logic lab=lad19}
T {ladder unit, 230 Ohm} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2400 0 0 {name=RL21 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2370 0 1 {name=l153 sig_type=std_logic lab=lad21}
C {lab_pin.sym} 700 2430 0 1 {name=l154 sig_type=std_logic lab=lad20}
T {ladder unit, 230 Ohm} 740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2400 0 0 {name=RL22 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2370 0 1 {name=l155 sig_type=std_logic lab=lad22}
C {lab_pin.sym} 1400 2430 0 1 {name=l156 sig_type=std_logic lab=lad21}
T {ladder unit, 230 Ohm} 1440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=RL23 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2370 0 1 {name=l157 sig_type=std_logic lab=lad23}
C {lab_pin.sym} 2100 2430 0 1 {name=l158 sig_type=std_logic lab=lad22}
T {ladder unit, 230 Ohm} 2140 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2400 0 0 {name=RL24 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2370 0 1 {name=l159 sig_type=std_logic lab=lad24}
C {lab_pin.sym} 2800 2430 0 1 {name=l160 sig_type=std_logic lab=lad23}
T {ladder unit, 230 Ohm} 2840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2400 0 0 {name=RL25 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2370 0 1 {name=l161 sig_type=std_logic lab=lad25}
C {lab_pin.sym} 3500 2430 0 1 {name=l162 sig_type=std_logic lab=lad24}
T {ladder unit, 230 Ohm} 3540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RL26 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 1 {name=l163 sig_type=std_logic lab=lad26}
C {lab_pin.sym} 0 2730 0 1 {name=l164 sig_type=std_logic lab=lad25}
T {ladder unit, 230 Ohm} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 2700 0 0 {name=RL27 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2670 0 1 {name=l165 sig_type=std_logic lab=lad27}
C {lab_pin.sym} 700 2730 0 1 {name=l166 sig_type=std_logic lab=lad26}
T {ladder unit, 230 Ohm} 740 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2700 0 0 {name=RL28 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2670 0 1 {name=l167 sig_type=std_logic lab=lad28}
C {lab_pin.sym} 1400 2730 0 1 {name=l168 sig_type=std_logic lab=lad27}
T {ladder unit, 230 Ohm} 1440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2700 0 0 {name=RL29 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2670 0 1 {name=l169 sig_type=std_logic lab=lad29}
C {lab_pin.sym} 2100 2730 0 1 {name=l170 sig_type=std_logic lab=lad28}
T {ladder unit, 230 Ohm} 2140 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2700 0 0 {name=RL30 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2670 0 1 {name=l171 sig_type=std_logic lab=lad30}
C {lab_pin.sym} 2800 2730 0 1 {name=l172 sig_type=std_logic lab=lad29}
T {ladder unit, 230 Ohm} 2840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2700 0 0 {name=RL31 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2670 0 1 {name=l173 sig_type=std_logic lab=lad31}
C {lab_pin.sym} 3500 2730 0 1 {name=l174 sig_type=std_logic lab=lad30}
T {ladder unit, 230 Ohm} 3540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RL32 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l175 sig_type=std_logic lab=lad32}
C {lab_pin.sym} 0 3030 0 1 {name=l176 sig_type=std_logic lab=lad31}
T {ladder unit, 230 Ohm} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3000 0 0 {name=RL33 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2970 0 1 {name=l177 sig_type=std_logic lab=lad33}
C {lab_pin.sym} 700 3030 0 1 {name=l178 sig_type=std_logic lab=lad32}
T {ladder unit, 230 Ohm} 740 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3000 0 0 {name=RL34 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2970 0 1 {name=l179 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 1400 3030 0 1 {name=l180 sig_type=std_logic lab=lad33}
T {ladder unit, 230 Ohm} 1440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3000 0 0 {name=RL35 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2970 0 1 {name=l181 sig_type=std_logic lab=lad35}
C {lab_pin.sym} 2100 3030 0 1 {name=l182 sig_type=std_logic lab=VICM}
T {ladder unit, 230 Ohm} 2140 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3000 0 0 {name=RL36 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2970 0 1 {name=l183 sig_type=std_logic lab=lad36}
C {lab_pin.sym} 2800 3030 0 1 {name=l184 sig_type=std_logic lab=lad35}
T {ladder unit, 230 Ohm} 2840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 3000 0 0 {name=RL37 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 2970 0 1 {name=l185 sig_type=std_logic lab=lad37}
C {lab_pin.sym} 3500 3030 0 1 {name=l186 sig_type=std_logic lab=lad36}
T {ladder unit, 230 Ohm} 3540 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RL38 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 1 {name=l187 sig_type=std_logic lab=lad38}
C {lab_pin.sym} 0 3330 0 1 {name=l188 sig_type=std_logic lab=lad37}
T {ladder unit, 230 Ohm} 40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3300 0 0 {name=RL39 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 3270 0 1 {name=l189 sig_type=std_logic lab=lad39}
C {lab_pin.sym} 700 3330 0 1 {name=l190 sig_type=std_logic lab=lad38}
T {ladder unit, 230 Ohm} 740 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3300 0 0 {name=RL40 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3270 0 1 {name=l191 sig_type=std_logic lab=lad40}
C {lab_pin.sym} 1400 3330 0 1 {name=l192 sig_type=std_logic lab=lad39}
T {ladder unit, 230 Ohm} 1440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3300 0 0 {name=RL41 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3270 0 1 {name=l193 sig_type=std_logic lab=lad41}
C {lab_pin.sym} 2100 3330 0 1 {name=l194 sig_type=std_logic lab=lad40}
T {ladder unit, 230 Ohm} 2140 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3300 0 0 {name=RL42 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3270 0 1 {name=l195 sig_type=std_logic lab=lad42}
C {lab_pin.sym} 2800 3330 0 1 {name=l196 sig_type=std_logic lab=lad41}
T {ladder unit, 230 Ohm} 2840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 3300 0 0 {name=RL43 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 3270 0 1 {name=l197 sig_type=std_logic lab=lad43}
C {lab_pin.sym} 3500 3330 0 1 {name=l198 sig_type=std_logic lab=lad42}
T {ladder unit, 230 Ohm} 3540 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RL44 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3570 0 1 {name=l199 sig_type=std_logic lab=lad44}
C {lab_pin.sym} 0 3630 0 1 {name=l200 sig_type=std_logic lab=lad43}
T {ladder unit, 230 Ohm} 40 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 3600 0 0 {name=RL45 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 3570 0 1 {name=l201 sig_type=std_logic lab=lad45}
C {lab_pin.sym} 700 3630 0 1 {name=l202 sig_type=std_logic lab=lad44}
T {ladder unit, 230 Ohm} 740 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 3600 0 0 {name=RL46 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3570 0 1 {name=l203 sig_type=std_logic lab=lad46}
C {lab_pin.sym} 1400 3630 0 1 {name=l204 sig_type=std_logic lab=lad45}
T {ladder unit, 230 Ohm} 1440 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3600 0 0 {name=RL47 w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3570 0 1 {name=l205 sig_type=std_logic lab=lad47}
C {lab_pin.sym} 2100 3630 0 1 {name=l206 sig_type=std_logic lab=lad46}
T {ladder unit, 230 Ohm} 2140 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3600 0 0 {name=RL48 w=2u l=0.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 3570 0 1 {name=l207 sig_type=std_logic lab=ladtop}
C {lab_pin.sym} 2800 3630 0 1 {name=l208 sig_type=std_logic lab=lad47}
T {half-length top unit offsets the gate switch} 2840 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 3600 0 0 {name=CCMI model=cap_cmim w=30e-6 l=30e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 3500 3570 0 1 {name=l209 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3500 3630 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {8.1 pF against switched loads} 3540 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CTRL model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 1 {name=l211 sig_type=std_logic lab=VTRL}
C {lab_pin.sym} 0 3930 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {5.4 pF against switched loads} 40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 3900 0 0 {name=CCMS model=cap_cmim w=30e-6 l=30e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 700 3870 0 1 {name=l213 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 700 3930 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {2.7 pF against switched loads} 740 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3900 0 0 {name=CTRH model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 3870 0 1 {name=l215 sig_type=std_logic lab=VTRH}
C {lab_pin.sym} 1400 3930 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {5.4 pF against switched loads} 1440 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3900 0 0 {name=COCM model=cap_cmim w=30e-6 l=30e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2100 3870 0 1 {name=l217 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2100 3930 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {4.1 pF against switched loads} 2140 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3900 0 0 {name=CICM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3870 0 1 {name=l219 sig_type=std_logic lab=VICM}
C {lab_pin.sym} 2800 3930 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {1.4 pF against switched loads} 2840 3940 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p221 lab=EN}
C {opin.sym} -400 -260 0 0 {name=p222 lab=NBIAS}
C {opin.sym} -400 -220 0 0 {name=p223 lab=PBIAS}
C {opin.sym} -400 -180 0 0 {name=p224 lab=BIASOK}
C {opin.sym} -400 -140 0 0 {name=p225 lab=VCMI}
C {opin.sym} -400 -100 0 0 {name=p226 lab=VCMS}
C {opin.sym} -400 -60 0 0 {name=p227 lab=VICM}
C {opin.sym} -400 -20 0 0 {name=p228 lab=VOCM}
C {opin.sym} -400 20 0 0 {name=p229 lab=VTRH}
C {opin.sym} -400 60 0 0 {name=p230 lab=VTRL}
C {iopin.sym} -400 100 0 0 {name=p231 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p232 lab=VSS}
