* Link-side sources and loads shared by the whole-circuit benches

* supply, ramped so that the run starts from rest (uic)
vdd vdd 0 pwl(0 0 10n {vdd})

* clock, ping-pong phase and rotation pointer, 1 kOhm and 50 ps edges
vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clks clk 1k
vpp pps 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rpp pps pp 1k
vptr0 ptr0s 0 pulse({vdd} 0 5n 50p 50p 19.95n 25n)
rptr0 ptr0s ptr0 1k
vptr1 ptr1s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 25n)
rptr1 ptr1s ptr1 1k
vptr2 ptr2s 0 pulse(0 {vdd} 10n 50p 50p 4.95n 25n)
rptr2 ptr2s ptr2 1k
vptr3 ptr3s 0 pulse(0 {vdd} 15n 50p 50p 4.95n 25n)
rptr3 ptr3s ptr3 1k
vptr4 ptr4s 0 pulse(0 {vdd} 20n 50p 50p 4.95n 25n)
rptr4 ptr4s ptr4 1k

* ADC sampling loads, 200 fF a side behind a 16 um kit switch (0.5 kOhm at ss_cold) that closes 0.85 ns into each period
* of its OTA, once AMP has risen (0.81 ns at ss_cold), and opens 50 ps after the period ends
vsampa sampas 0 pulse(0 {vdd} 0.85n 50p 50p 4.15n 10n)
rsampa sampas sampa 1k
vsampb sampbs 0 pulse(0 {vdd} 5.85n 50p 50p 4.15n 10n)
rsampb sampbs sampb 1k
xsap outap sampa adcap vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsan outan sampa adcan vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbp outbp sampb adcbp vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbn outbn sampb adcbn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcap adcap vss cap_cmim w=11.5u l=11.5u m=1
xcan adcan vss cap_cmim w=11.5u l=11.5u m=1
xcbp adcbp vss cap_cmim w=11.5u l=11.5u m=1
xcbn adcbn vss cap_cmim w=11.5u l=11.5u m=1
vss vss 0 0
