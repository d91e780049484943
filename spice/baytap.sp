* baytap equalizer with its calibration logic

.subckt baytap inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0
+ c1s c1m3 c1m2 c1m1 c1m0
+ c2s c2m3 c2m2 c2m1 c2m0
+ c3s c3m3 c3m2 c3m1 c3m0
+ done outap outan outbp outbn vdd vss

* analog core
xcore inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0
+ c1s c1m3 c1m2 c1m1 c1m0
+ c2s c2m3 c2m2 c2m1 c2m0
+ c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core

* calibration logic, co-simulated; the bridges switch at half the supply with explicit edges
asense [lclk en biasok ppl comp] [lclk_d en_d biasok_d ppl_d comp_d] sense
alogic [lclk_d en_d biasok_d ppl_d comp_d]
+ [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d] cal_sar
adrive [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d]
+ [trima5_l trima4_l trima3_l trima2_l trima1_l trima0_l trimb5_l trimb4_l trimb3_l trimb2_l trimb1_l trimb0_l cal_l sel_l done_l] drive
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal_sar d_cosim simulation="$ROOT/build/cal_cosim.so" delay=150p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p

* output drivers of the logic, two inverters each
* The bridge only drives a small inverter, so the trim and switch lines see real transistors.
xmp1trima5 trima5_b trima5_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima5 trima5_b trima5_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima5 trima5 trima5_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima5 trima5 trima5_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trima4 trima4_b trima4_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima4 trima4_b trima4_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima4 trima4 trima4_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima4 trima4 trima4_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trima3 trima3_b trima3_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima3 trima3_b trima3_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima3 trima3 trima3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima3 trima3 trima3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trima2 trima2_b trima2_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima2 trima2_b trima2_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima2 trima2 trima2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima2 trima2 trima2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trima1 trima1_b trima1_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima1 trima1_b trima1_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima1 trima1 trima1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima1 trima1 trima1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trima0 trima0_b trima0_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trima0 trima0_b trima0_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trima0 trima0 trima0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trima0 trima0 trima0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb5 trimb5_b trimb5_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb5 trimb5_b trimb5_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb5 trimb5 trimb5_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb5 trimb5 trimb5_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb4 trimb4_b trimb4_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb4 trimb4_b trimb4_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb4 trimb4 trimb4_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb4 trimb4 trimb4_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb3 trimb3_b trimb3_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb3 trimb3_b trimb3_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb3 trimb3 trimb3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb3 trimb3 trimb3_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb2 trimb2_b trimb2_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb2 trimb2_b trimb2_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb2 trimb2 trimb2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb2 trimb2 trimb2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb1 trimb1_b trimb1_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb1 trimb1_b trimb1_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb1 trimb1 trimb1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb1 trimb1 trimb1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1trimb0 trimb0_b trimb0_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1trimb0 trimb0_b trimb0_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2trimb0 trimb0 trimb0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2trimb0 trimb0 trimb0_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1cal cal_b cal_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1cal cal_b cal_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2cal cal cal_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2cal cal cal_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1sel sel_b sel_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1sel sel_b sel_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2sel sel sel_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2sel sel sel_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xmp1done done_b done_l vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1done done_b done_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2done done done_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2done done done_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends baytap

.include core.sp
