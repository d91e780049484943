summing amplifier settling from rest, with its bias, phases and input path
.include spice/slot.sp
.include spice/summer.sp

* leaf cells, as netlisted by make cells
* signoff replaces the include of any cell that a configuration lists with its own netlist, so the drawn
* summing core's configuration lists only ota and cmfb and the neighbours come from here.
.include build/cells/bias.spice
.include build/cells/inbuf.spice
.include build/cells/tapdac.spice
.include build/cells/shunit.spice
.include build/cells/trimdac.spice
.include build/cells/phasegen.spice
.include build/cells/ota.spice
.include build/cells/cmfb.spice

* Every clock line and the input stop at tfreeze, after the clock's falling edge in the
* measured period, so that amplify phase runs on for the settled value.
.param tfreeze=223n

* supply ramp and enable
vdd vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0
ven ens 0 pwl(0 0 20n 0 20.05n {vdd})
ren ens en 1k

* clock, ping-pong and pointer, 1 kOhm and 50 ps edges as the link drives them
vclk clkf 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
bclk clks 0 v = time < {tfreeze} ? v(clkf) : {vdd}
rclk clks clk 1k
vpp ppf 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
bpp pps 0 v = time < {tfreeze} ? v(ppf) : {vdd}
rpp pps pp 1k
vptr0 ptr0f 0 pulse({vdd} 0 5n 50p 50p 19.95n 25n)
bptr0 ptr0s 0 v = time < {tfreeze} ? v(ptr0f) : 0
rptr0 ptr0s ptr0 1k
vptr1 ptr1f 0 pulse(0 {vdd} 5n 50p 50p 4.95n 25n)
bptr1 ptr1s 0 v = time < {tfreeze} ? v(ptr1f) : 0
rptr1 ptr1s ptr1 1k
vptr2 ptr2f 0 pulse(0 {vdd} 10n 50p 50p 4.95n 25n)
bptr2 ptr2s 0 v = time < {tfreeze} ? v(ptr2f) : 0
rptr2 ptr2s ptr2 1k
vptr3 ptr3f 0 pulse(0 {vdd} 15n 50p 50p 4.95n 25n)
bptr3 ptr3s 0 v = time < {tfreeze} ? v(ptr3f) : 0
rptr3 ptr3s ptr3 1k
vptr4 ptr4f 0 pulse(0 {vdd} 20n 50p 50p 4.95n 25n)
bptr4 ptr4s 0 v = time < {tfreeze} ? v(ptr4f) : {vdd}
rptr4 ptr4s ptr4 1k

* no calibration, trims at mid-code
vcal cals 0 0
rcal cals cal 1k
vtrim5 trim5s 0 {vdd}
rtrima5 trim5s trima5 1k
rtrimb5 trim5s trimb5 1k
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

* codes +15, +15, -15, -15, every tap bit on
vcodeon codeons 0 {vdd}
rc0s vss c0s 1k
rc1s vss c1s 1k
rc2s codeons c2s 1k
rc3s codeons c3s 1k
rc0m3 codeons c0m3 1k
rc0m2 codeons c0m2 1k
rc0m1 codeons c0m1 1k
rc0m0 codeons c0m0 1k
rc1m3 codeons c1m3 1k
rc1m2 codeons c1m2 1k
rc1m1 codeons c1m1 1k
rc1m0 codeons c1m0 1k
rc2m3 codeons c2m3 1k
rc2m2 codeons c2m2 1k
rc2m1 codeons c2m1 1k
rc2m0 codeons c2m0 1k
rc3m3 codeons c3m3 1k
rc3m2 codeons c3m2 1k
rc3m1 codeons c3m1 1k
rc3m0 codeons c3m0 1k

* input square at fs/4, 240 mVpp differential about 0.85 V, 50 Ohm a side
* It changes 1 ns into every other period. With the codes above, OTA A's output
* alternates between about +200 and -200 mV, 400 mVpp, and OTA B's stays near zero.
vinp inpf 0 pulse(0.79 0.91 11n 100p 100p 9.9n 20n)
binp inps 0 v = time < {tfreeze} ? v(inpf) : 0.79
vinn innf 0 pulse(0.91 0.79 11n 100p 100p 9.9n 20n)
binn inns 0 v = time < {tfreeze} ? v(innf) : 0.91
rinp inps inp 50
rinn inns inn 50

* bias and references
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd vss bias

* input followers and tap sign and bit selection
xbuf inp inn vicm cal nbias bufp bufn vdd vss inbuf
xtap0 bufp bufn vcms c0s c0m3 c0m2 c0m1 c0m0 bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n vdd vss tapdac
xtap1 bufp bufn vcms c1s c1m3 c1m2 c1m1 c1m0 bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n vdd vss tapdac
xtap2 bufp bufn vcms c2s c2m3 c2m2 c2m1 c2m0 bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n vdd vss tapdac
xtap3 bufp bufn vcms c3s c3m3 c3m2 c3m1 c3m0 bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n vdd vss tapdac

* bit-line wire estimates, about 150 um each past the five slots
xwbl03p bl03p vss cparasitic c=20f
xwbl03n bl03n vss cparasitic c=20f
xwbl02p bl02p vss cparasitic c=20f
xwbl02n bl02n vss cparasitic c=20f
xwbl01p bl01p vss cparasitic c=20f
xwbl01n bl01n vss cparasitic c=20f
xwbl00p bl00p vss cparasitic c=20f
xwbl00n bl00n vss cparasitic c=20f
xwbl13p bl13p vss cparasitic c=20f
xwbl13n bl13n vss cparasitic c=20f
xwbl12p bl12p vss cparasitic c=20f
xwbl12n bl12n vss cparasitic c=20f
xwbl11p bl11p vss cparasitic c=20f
xwbl11n bl11n vss cparasitic c=20f
xwbl10p bl10p vss cparasitic c=20f
xwbl10n bl10n vss cparasitic c=20f
xwbl23p bl23p vss cparasitic c=20f
xwbl23n bl23n vss cparasitic c=20f
xwbl22p bl22p vss cparasitic c=20f
xwbl22n bl22n vss cparasitic c=20f
xwbl21p bl21p vss cparasitic c=20f
xwbl21n bl21n vss cparasitic c=20f
xwbl20p bl20p vss cparasitic c=20f
xwbl20n bl20n vss cparasitic c=20f
xwbl33p bl33p vss cparasitic c=20f
xwbl33n bl33n vss cparasitic c=20f
xwbl32p bl32p vss cparasitic c=20f
xwbl32n bl32n vss cparasitic c=20f
xwbl31p bl31p vss cparasitic c=20f
xwbl31n bl31n vss cparasitic c=20f
xwbl30p bl30p vss cparasitic c=20f
xwbl30n bl30n vss cparasitic c=20f

* delay line: slot k acquires on PTR[k] and reads unit r on PTR[(k+r+1) mod 5]
xslot0
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq0 acqb0 top0 rd1 rd2 rd3 rd4 vcmi sump sumn vdd vss slot
xslot1
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq1 acqb1 top1 rd2 rd3 rd4 rd0 vcmi sump sumn vdd vss slot
xslot2
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq2 acqb2 top2 rd3 rd4 rd0 rd1 vcmi sump sumn vdd vss slot
xslot3
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq3 acqb3 top3 rd4 rd0 rd1 rd2 vcmi sump sumn vdd vss slot
xslot4
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq4 acqb4 top4 rd0 rd1 rd2 rd3 vcmi sump sumn vdd vss slot

* both summers on the bus, A measured
xsuma sump sumn ampa rsta trima5 trima4 trima3 trima2 trima1 trima0 vcmi vocm vtrh vtrl pbias nbias outap outan vdd vss summer
xsumb sump sumn ampb rstb trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vcmi vocm vtrh vtrl pbias nbias outbp outbn vdd vss summer

* phases and switch drivers
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vdd vss phasegen
xwlclk lclk vss cparasitic c=5f
xwppl ppl vss cparasitic c=5f
xwstrobe strobe vss cparasitic c=20f

* ADC sampling loads, 200 fF a side behind a 16 um kit switch that closes 0.85 ns into each period
* of its OTA, once AMP has risen (0.81 ns at ss_cold), and opens 50 ps after the period ends
vsampa sampaf 0 pulse(0 {vdd} 0.85n 50p 50p 4.15n 10n)
bsampa sampas 0 v = time < {tfreeze} ? v(sampaf) : {vdd}
rsampa sampas sampa 1k
vsampb sampbf 0 pulse(0 {vdd} 5.85n 50p 50p 4.15n 10n)
bsampb sampbs 0 v = time < {tfreeze} ? v(sampbf) : 0
rsampb sampbs sampb 1k
xsap outap sampa adcap vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsan outan sampa adcan vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbp outbp sampb adcbp vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbn outbn sampb adcbn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcap adcap vss cap_cmim w=11.5u l=11.5u m=1
xcan adcan vss cap_cmim w=11.5u l=11.5u m=1
xcbp adcbp vss cap_cmim w=11.5u l=11.5u m=1
xcbn adcbn vss cap_cmim w=11.5u l=11.5u m=1

* Use the whole-circuit solver settings. With vntol=1e-5 and abstol=1e-10, reltol=1e-3 moved error_pct by
* 0.005 % at ss_cold against the configuration's reltol=1e-4, at less than half the CPU time. With the
* default vntol and abstol below, ss_cold gives 0.555 % against 0.529 %.
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12

.control
save v(outap) v(outan) v(vocm)
tran 50p 250.05n 0 0.5n uic

* Period 44 (220 to 225 ns) is OTA A's amplify phase 200 ns after EN. The output is taken
* where the period ends, just before the ADC switch opens, and again 25 ns later.
let outp1 = -10
let outn1 = -10
let vocm1 = -10
let outp2 = -10
let outn2 = -10
meas tran outp1 find v(outap) at=225n
meas tran outn1 find v(outan) at=225n
meas tran vocm1 find v(vocm) at=225n
meas tran outp2 find v(outap) at=250n
meas tran outn2 find v(outan) at=250n
if outp1 < -9 or outn1 < -9 or vocm1 < -9 or outp2 < -9 or outn2 < -9
  echo "settle: a measure failed, no figure printed"
  quit 1
end

let short = outp1 - outn1
let settled = outp2 - outn2
let cm_error = 1000*(0.5*(outp1 + outn1) - vocm1)
let step = 1000*settled
echo "cm_error_mv = $&cm_error"
echo "step_mv = $&step"
if abs(settled) < 0.1
  echo "settle: the output step is under 100 mV, so no settling error is printed"
  quit 1
end
let error = 100*abs(short - settled)/abs(settled)
echo "error_pct = $&error"

* write the differential output from the start of period 44 to the settled point for the datasheet's plot
* linearize puts it on the 50 ps grid of the tran line from 0, so points 4400 to 5000 are 220 to 250 ns.
linearize v(outap) v(outan)
let window_time = time[4400,5000]
let window_out = v(outap)[4400,5000] - v(outan)[4400,5000]
setscale window_time
set wr_singlescale
set wr_vecnames
wrdata settle_window.dat window_out
.endc
.end
