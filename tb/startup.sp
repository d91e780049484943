bias and reference start-up under the core's own loads

* Four runs from rest: a 10 ns supply ramp with EN high, release from power-down
* 20 ns after a 10 ns ramp, a 300 ns supply ramp with EN high, and a 10 ns ramp
* with EN high whose EN then falls for exactly 10 ns once the references have settled.
.param tramp=10n enramp=1 ten=11n tdown=10u

* supply and enable
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
ven ens 0 pwl(0 0 {tramp} {enramp*vdd} {ten} {enramp*vdd} {ten+50p} {vdd}
+ {tdown} {vdd} {tdown+50p} 0 {tdown+10n} 0 {tdown+10n+50p} {vdd})
ren ens en 1k

* clock, ping-pong and pointer, 1 kOhm and 50 ps edges, swinging with the supply as the link's own would
vclk clkf 0 pulse(0 1 0 50p 50p 2.45n 5n)
bclk clks 0 v = v(clkf)*v(vdd)
rclk clks clk 1k
vpp ppf 0 pulse(1 0 5n 50p 50p 4.95n 10n)
bpp pps 0 v = v(ppf)*v(vdd)
rpp pps pp 1k
vptr0 ptr0f 0 pulse(1 0 5n 50p 50p 19.95n 25n)
bptr0 ptr0s 0 v = v(ptr0f)*v(vdd)
rptr0 ptr0s ptr0 1k
vptr1 ptr1f 0 pulse(0 1 5n 50p 50p 4.95n 25n)
bptr1 ptr1s 0 v = v(ptr1f)*v(vdd)
rptr1 ptr1s ptr1 1k
vptr2 ptr2f 0 pulse(0 1 10n 50p 50p 4.95n 25n)
bptr2 ptr2s 0 v = v(ptr2f)*v(vdd)
rptr2 ptr2s ptr2 1k
vptr3 ptr3f 0 pulse(0 1 15n 50p 50p 4.95n 25n)
bptr3 ptr3s 0 v = v(ptr3f)*v(vdd)
rptr3 ptr3s ptr3 1k
vptr4 ptr4f 0 pulse(0 1 20n 50p 50p 4.95n 25n)
bptr4 ptr4s 0 v = v(ptr4f)*v(vdd)
rptr4 ptr4s ptr4 1k

* no calibration, trims at mid-code
rcal vss cal 1k
rsel vss sel 1k
rtrima5 vdd trima5 1k
rtrimb5 vdd trimb5 1k
rtrima4 vss trima4 1k
rtrima3 vss trima3 1k
rtrima2 vss trima2 1k
rtrima1 vss trima1 1k
rtrima0 vss trima0 1k
rtrimb4 vss trimb4 1k
rtrimb3 vss trimb3 1k
rtrimb2 vss trimb2 1k
rtrimb1 vss trimb1 1k
rtrimb0 vss trimb0 1k

* every tap code zero, so VCMS charges every input plate of the delay line
rc0s vss c0s 1k
rc0m3 vss c0m3 1k
rc0m2 vss c0m2 1k
rc0m1 vss c0m1 1k
rc0m0 vss c0m0 1k
rc1s vss c1s 1k
rc1m3 vss c1m3 1k
rc1m2 vss c1m2 1k
rc1m1 vss c1m1 1k
rc1m0 vss c1m0 1k
rc2s vss c2s 1k
rc2m3 vss c2m3 1k
rc2m2 vss c2m2 1k
rc2m1 vss c2m1 1k
rc2m0 vss c2m0 1k
rc3s vss c3s 1k
rc3m3 vss c3m3 1k
rc3m2 vss c3m2 1k
rc3m1 vss c3m1 1k
rc3m0 vss c3m0 1k

* input at its 0.85 V common mode, 50 Ohm a side
vin ins 0 0.85
rinp ins inp 50
rinn ins inn 50

* equalizer core
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core
.include ../spice/core.sp

* ADC sampling loads, 200 fF a side behind a 16 um kit switch that closes 0.85 ns into each period
* of its OTA, once AMP has risen (0.81 ns at ss_cold), and opens 50 ps after the period ends
vsampa sampaf 0 pulse(0 1 0.85n 50p 50p 4.15n 10n)
bsampa sampas 0 v = v(sampaf)*v(vdd)
rsampa sampas sampa 1k
vsampb sampbf 0 pulse(0 1 5.85n 50p 50p 4.15n 10n)
bsampb sampbs 0 v = v(sampbf)*v(vdd)
rsampb sampbs sampb 1k
xsap outap sampa adcap vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsan outan sampa adcan vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbp outbp sampb adcbp vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbn outbn sampb adcbn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcap adcap vss cap_cmim w=11.5u l=11.5u m=1
xcan adcan vss cap_cmim w=11.5u l=11.5u m=1
xcbp adcbp vss cap_cmim w=11.5u l=11.5u m=1
xcbn adcbn vss cap_cmim w=11.5u l=11.5u m=1

* unit mirrors on the bias lines, which carry the measured current
vmid mid 0 pwl(0 0 {tramp} {vdd/2})
vnbias mid nmirror 0
xmnbias nmirror xdut.nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vpbias pmirror mid 0
xmpbias pmirror xdut.pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* Solver settings of the whole-circuit benches, well inside the 1 % bands measured here
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12

.control
save v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
set wr_vecnames
set wr_singlescale

* supply ramp with EN high
tran 50p 200n 0 0.5n uic
linearize v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
wrdata startup_ramp.dat v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)

* release from power-down 20 ns after the supply ramp
alterparam enramp=0
alterparam ten=30n
reset
tran 50p 220n 0 0.5n uic
linearize v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
wrdata startup_enable.dat v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)

* slow supply ramp with EN high
alterparam enramp=1
alterparam tramp=300n
alterparam ten=301n
reset
tran 50p 420n 0 0.5n uic
linearize v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
wrdata startup_slow.dat v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)

* EN low for 10 ns once BIASOK is high after a fast ramp
alterparam tramp=10n
alterparam ten=11n
alterparam tdown=115n
reset
tran 50p 290n 0 0.5n uic
linearize v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
wrdata startup_pulse.dat v(vdd) v(en) v(biasok) v(xdut.vcmi) v(xdut.vcms) v(xdut.vocm) v(xdut.vtrh) v(xdut.vtrl) i(vnbias) i(vpbias)
.endc
.end
