v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSENP model=cap_cmim w=1.8e-6 l=1.8e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OUTP}
T {sense, 12 Cu, output common mode to CMC} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CSENN model=cap_cmim w=1.8e-6 l=1.8e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=OUTN}
T {sense, 12 Cu, output common mode to CMC} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MREFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {refresh, settles 0.4 pF in the reset phase} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MREFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=CMR}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {refresh, PMOS half passes the 0.6 V level} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l13 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {local inverter for the PMOS half} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {local inverter for the PMOS half} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CWCMC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l21 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 0 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {wire to both source gates} 40 340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p23 lab=OUTP}
C {iopin.sym} -300 -160 0 0 {name=p24 lab=OUTN}
C {opin.sym} -300 -120 0 0 {name=p25 lab=CMC}
C {ipin.sym} -300 -80 0 0 {name=p26 lab=CMR}
C {ipin.sym} -300 -40 0 0 {name=p27 lab=RST}
C {iopin.sym} -300 0 0 0 {name=p28 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p29 lab=VSS}
