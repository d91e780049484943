v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAIL l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail, 50 copies of the PBIAS reference, 500 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINP l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=diop}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {input pair, short and wide for gm at VCMI, 5 um fingers, own well on the source} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MINN l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=dion}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {input pair, short and wide for gm at VCMI, 5 um fingers, own well on the source} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MDIOP l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=diop}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=diop}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {mirror input, 0.4 um for output resistance, pole still above 1 GHz} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MOUTP l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=casp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=diop}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {mirror output, ratio 2 gives gm 6 mS} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCASP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=casp}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NMOS cascode, needed for 40 dB gain} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MSRCP l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 sig_type=std_logic lab=pcp}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {fixed two thirds of the source, on the replica level CMR} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPCP l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 420 270 0 1 {name=l31 sig_type=std_logic lab=pcp}
C {lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=pcp}
T {PMOS cascode for 40 dB gain} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MDION l=0.4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=dion}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=dion}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {mirror input, 0.4 um for output resistance, pole still above 1 GHz} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MOUTN l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=dion}
C {lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {mirror output, ratio 2 gives gm 6 mS} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MCASN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=casn}
C {lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {NMOS cascode, needed for 40 dB gain} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MSRCN l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l45 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 2020 270 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {fixed two thirds of the source, on the replica level CMR} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPCN l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 570 0 1 {name=l51 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=pcn}
T {PMOS cascode for 40 dB gain} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MRO1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=casr}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=diop}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {replica mirror output, one twelfth of each side} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MRO2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=casr}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=dion}
C {lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {replica mirror output, one twelfth of each side} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MRC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=casr}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {replica cascode, one sixth} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MRS l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l65 sig_type=std_logic lab=pcr}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1620 570 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {replica source, one sixth, its gate sets the CMFB level} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MRPC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l69 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 570 0 1 {name=l71 sig_type=std_logic lab=pcr}
C {lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=pcr}
T {replica PMOS cascode, one sixth} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MBP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 870 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {20 uA for the cascode bias} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 930 0 1 {name=l79 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {cascode copy at the same current density} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MBN0 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 820 930 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {triode device sets the mirror output drain near 0.25 V} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MBN2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {20 uA for the PMOS cascode bias} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MBP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l89 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 870 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {weak diode sets VCP low, so the sources keep 0.25 V at ss_cold} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MCTLP l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l901 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l902 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 20 1230 0 1 {name=l903 sig_type=std_logic lab=pcp}
C {lab_pin.sym} 20 1200 0 1 {name=l904 sig_type=std_logic lab=VDD}
T {CMFB-controlled third of the source} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MCTLN l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l905 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l906 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2020 1230 0 1 {name=l907 sig_type=std_logic lab=pcn}
C {lab_pin.sym} 2020 1200 0 1 {name=l908 sig_type=std_logic lab=VDD}
T {CMFB-controlled third of the source} 2040 1240 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p93 lab=INP}
C {ipin.sym} -300 -160 0 0 {name=p94 lab=INN}
C {opin.sym} -300 -120 0 0 {name=p95 lab=OUTP}
C {opin.sym} -300 -80 0 0 {name=p96 lab=OUTN}
C {ipin.sym} -300 -40 0 0 {name=p97 lab=CMC}
C {opin.sym} -300 0 0 0 {name=p98 lab=CMR}
C {ipin.sym} -300 40 0 0 {name=p99 lab=PBIAS}
C {ipin.sym} -300 80 0 0 {name=p100 lab=NBIAS}
C {iopin.sym} -300 120 0 0 {name=p101 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p102 lab=VSS}
