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
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN6 l=0.5u w=1.3u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l27 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 680 300 0 0 {name=l28 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 720 330 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {three 1.3x copies feeding the PBIAS diode, OTA tail 1.3x for settling at ss_cold} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MP6 l=0.5u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l31 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1380 300 0 0 {name=l32 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1420 270 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {PBIAS diode, three units so both OTA tails' gates settle within 45 ns at ss_cold, m keeps the mirror ratio} 1440 340 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l93 sig_type=std_logic lab=readyb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=ready}
C {lab_pin.sym} 20 1170 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {small inverter on the current comparison, ready reaches only 0.74 V at ss_cold} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MNR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l97 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 680 1200 0 0 {name=l98 sig_type=std_logic lab=ready}
C {lab_pin.sym} 720 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {small inverter on the current comparison, ready reaches only 0.74 V at ss_cold} 740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPR2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l101 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 1380 1200 0 0 {name=l102 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1420 1170 0 1 {name=l103 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1420 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {output NOR, core running, 2x for the series pair} 1440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l105 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 2080 1200 0 0 {name=l106 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 2120 1230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {output NOR, core running} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l6001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l6002 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2130 0 1 {name=l6003 sig_type=std_logic lab=charge}
C {lab_pin.sym} 20 2100 0 1 {name=l6004 sig_type=std_logic lab=VDD}
T {charge driver, high with EN} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2100 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 1 {name=l6005 sig_type=std_logic lab=charge}
C {lab_pin.sym} 680 2100 0 0 {name=l6006 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 2130 0 1 {name=l6007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2100 0 1 {name=l6008 sig_type=std_logic lab=VSS}
T {charge driver} 740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2100 0 0 {name=RD w=0.5u l=198u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2070 0 1 {name=l6009 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1400 2130 0 1 {name=l6010 sig_type=std_logic lab=delay}
T {103 kOhm rppd, RD CD sets BIASOK 97 ns after EN at ss_cold and 64 ns at ff_hot, tracking the references} 1440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2100 0 0 {name=CD model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l6011 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2100 2130 0 1 {name=l6012 sig_type=std_logic lab=VSS}
T {1 pF, small enough for MND3 to empty inside an EN-low pulse} 2140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MND3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l6013 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2780 2100 0 0 {name=l6014 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2820 2130 0 1 {name=l6015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2100 0 1 {name=l6016 sig_type=std_logic lab=VSS}
T {restarts the delay, empties CD to 5 % of VDD within 4 ns of EN falling at ss_cold} 2840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2100 0 0 {name=MPR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 1 {name=l6017 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 2100 0 0 {name=l6018 sig_type=std_logic lab=delay}
C {lab_pin.sym} 3520 2130 0 1 {name=l6019 sig_type=std_logic lab=delayb}
C {lab_pin.sym} 3520 2100 0 1 {name=l6020 sig_type=std_logic lab=VDD}
T {delay inverter, trips near VDD/2} 3540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l6021 sig_type=std_logic lab=delayb}
C {lab_pin.sym} -20 2400 0 0 {name=l6022 sig_type=std_logic lab=delay}
C {lab_pin.sym} 20 2430 0 1 {name=l6023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l6024 sig_type=std_logic lab=VSS}
T {delay inverter, trips near VDD/2} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2400 0 0 {name=MPR4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=l6025 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 2400 0 0 {name=l6026 sig_type=std_logic lab=delayb}
C {lab_pin.sym} 720 2430 0 1 {name=l6027 sig_type=std_logic lab=stack}
C {lab_pin.sym} 720 2400 0 1 {name=l6028 sig_type=std_logic lab=VDD}
T {output NOR, delay done, 2x for the series pair} 740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MNR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l6029 sig_type=std_logic lab=BIASOK}
C {lab_pin.sym} 1380 2400 0 0 {name=l6030 sig_type=std_logic lab=delayb}
C {lab_pin.sym} 1420 2430 0 1 {name=l6031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l6032 sig_type=std_logic lab=VSS}
T {output NOR, delay done} 1440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 3600 0 0 {name=CCMI model=cap_cmim w=30e-6 l=30e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 3500 3570 0 1 {name=l209 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 3500 3630 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {8.1 pF against switched loads} 3540 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CTRL model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 1 {name=l211 sig_type=std_logic lab=VTRL}
C {lab_pin.sym} 0 3930 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {5.4 pF against switched loads} 40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 3900 0 0 {name=CCMS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 3870 0 1 {name=l213 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 700 3930 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {1.35 pF, halved so VCMS settles sooner, the input plates on VCMS add their own} 740 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3900 0 0 {name=CTRH model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 3870 0 1 {name=l215 sig_type=std_logic lab=VTRH}
C {lab_pin.sym} 1400 3930 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {5.4 pF against switched loads} 1440 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3900 0 0 {name=COCM model=cap_cmim w=30e-6 l=30e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2100 3870 0 1 {name=l217 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 2100 3930 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {4.1 pF against switched loads} 2140 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MPCI l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l5001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1200 0 0 {name=l5002 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 1230 0 1 {name=l5003 sig_type=std_logic lab=topci}
C {lab_pin.sym} 3520 1200 0 1 {name=l5004 sig_type=std_logic lab=VDD}
T {VCMI string gate, off in power-down} 3540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RCI1 w=2u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l5005 sig_type=std_logic lab=topci}
C {lab_pin.sym} 0 1530 0 1 {name=l5006 sig_type=std_logic lab=VCMI}
T {VCMI = 0.16 VDD, 300 uA string, 0.55 kOhm source, settled by BIASOK} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1500 0 0 {name=RCI0 w=2u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1470 0 1 {name=l5007 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 700 1530 0 1 {name=l5008 sig_type=std_logic lab=VSS}
T {VCMI string, lower leg} 740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=MPCS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l5009 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1500 0 0 {name=l5010 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 1530 0 1 {name=l5011 sig_type=std_logic lab=topcs}
C {lab_pin.sym} 1420 1500 0 1 {name=l5012 sig_type=std_logic lab=VDD}
T {VCMS string gate} 1440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RCS1 w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 1 {name=l5013 sig_type=std_logic lab=topcs}
C {lab_pin.sym} 2100 1530 0 1 {name=l5014 sig_type=std_logic lab=VCMS}
T {VCMS = 0.29 VDD, 1.9 kOhm source} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1500 0 0 {name=RCS0 w=1u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1470 0 1 {name=l5015 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2800 1530 0 1 {name=l5016 sig_type=std_logic lab=VSS}
T {VCMS string, lower leg} 2840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=MPOC l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 1 {name=l5017 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1500 0 0 {name=l5018 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 1530 0 1 {name=l5019 sig_type=std_logic lab=topoc}
C {lab_pin.sym} 3520 1500 0 1 {name=l5020 sig_type=std_logic lab=VDD}
T {VOCM string gate} 3540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=ROC1 w=3u l=39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l5021 sig_type=std_logic lab=topoc}
C {lab_pin.sym} 0 1830 0 1 {name=l5022 sig_type=std_logic lab=VOCM}
T {VOCM = 0.375 VDD, loaded by the CMFB refresh only, 3 um wide to settle by BIASOK} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1800 0 0 {name=ROC0 w=3u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1770 0 1 {name=l5023 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 700 1830 0 1 {name=l5024 sig_type=std_logic lab=VSS}
T {VOCM string, lower leg} 740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=MPTR l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l5025 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1800 0 0 {name=l5026 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1420 1830 0 1 {name=l5027 sig_type=std_logic lab=toptr}
C {lab_pin.sym} 1420 1800 0 1 {name=l5028 sig_type=std_logic lab=VDD}
T {trim string gate} 1440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=RTR2 w=3u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1770 0 1 {name=l5029 sig_type=std_logic lab=toptr}
C {lab_pin.sym} 2100 1830 0 1 {name=l5030 sig_type=std_logic lab=VTRH}
T {VTRH = 0.31 VDD} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1800 0 0 {name=RTR1 w=3u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1770 0 1 {name=l5031 sig_type=std_logic lab=VTRH}
C {lab_pin.sym} 2800 1830 0 1 {name=l5032 sig_type=std_logic lab=VTRL}
T {trim pair, 0.104 VDD apart, 3 um wide to settle by BIASOK} 2840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 1800 0 0 {name=RTR0 w=3u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1770 0 1 {name=l5033 sig_type=std_logic lab=VTRL}
C {lab_pin.sym} 3500 1830 0 1 {name=l5034 sig_type=std_logic lab=VSS}
T {VTRL = 0.21 VDD} 3540 1840 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p221 lab=EN}
C {opin.sym} -400 -260 0 0 {name=p222 lab=NBIAS}
C {opin.sym} -400 -220 0 0 {name=p223 lab=PBIAS}
C {opin.sym} -400 -180 0 0 {name=p224 lab=BIASOK}
C {opin.sym} -400 -140 0 0 {name=p225 lab=VCMI}
C {opin.sym} -400 -100 0 0 {name=p226 lab=VCMS}
C {opin.sym} -400 -20 0 0 {name=p228 lab=VOCM}
C {opin.sym} -400 20 0 0 {name=p229 lab=VTRH}
C {opin.sym} -400 60 0 0 {name=p230 lab=VTRL}
C {iopin.sym} -400 100 0 0 {name=p231 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p232 lab=VSS}
