offset trim span, step and DNL through the summer
.include spice/slot.sp
.include spice/summer.sp

* supply ramp and enable
vdd vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0
ven ens 0 pwl(0 0 20n 0 20.05n {vdd})
ren ens en 1k

* clock, ping-pong and pointer, 1 kOhm and 50 ps edges as the link drives them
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

* trim codes of summer A, one a period of A from 240 ns: 24 to 40, then 0 and 63
* Each code changes 1 ns into A's reset period and is read at the end of A's next amplify period.
* The end codes come last, where the trim levels have settled furthest.
vtrim5 trima5s 0 pwl(0n {vdd} 236n {vdd} 236.1n 0 316n 0 316.1n {vdd} 406n {vdd} 406.1n 0 416n 0 416.1n {vdd})
vtrim4 trima4s 0 pwl(0n 0 236n 0 236.1n {vdd} 316n {vdd} 316.1n 0 416n 0 416.1n {vdd})
vtrim3 trima3s 0 pwl(0n 0 236n 0 236.1n {vdd} 316n {vdd} 316.1n 0 396n 0 396.1n {vdd} 406n {vdd} 406.1n 0 416n 0 416.1n {vdd})
vtrim2 trima2s 0 pwl(0n 0 276n 0 276.1n {vdd} 316n {vdd} 316.1n 0 356n 0 356.1n {vdd} 396n {vdd} 396.1n 0 416n 0 416.1n {vdd})
vtrim1 trima1s 0 pwl(0n 0 256n 0 256.1n {vdd} 276n {vdd} 276.1n 0 296n 0 296.1n {vdd} 316n {vdd} 316.1n 0 336n 0 336.1n {vdd} 356n {vdd} 356.1n 0 376n 0 376.1n {vdd} 396n {vdd} 396.1n 0 416n 0 416.1n {vdd})
vtrim0 trima0s 0 pwl(0n 0 246n 0 246.1n {vdd} 256n {vdd} 256.1n 0 266n 0 266.1n {vdd} 276n {vdd} 276.1n 0 286n 0 286.1n {vdd} 296n {vdd} 296.1n 0 306n 0 306.1n {vdd} 316n {vdd} 316.1n 0 326n 0 326.1n {vdd} 336n {vdd} 336.1n 0 346n 0 346.1n {vdd} 356n {vdd} 356.1n 0 366n 0 366.1n {vdd} 376n {vdd} 376.1n 0 386n 0 386.1n {vdd} 396n {vdd} 396.1n 0 416n 0 416.1n {vdd})
rtrima5 trima5s trima5 1k
rtrima4 trima4s trima4 1k
rtrima3 trima3s trima3 1k
rtrima2 trima2s trima2 1k
rtrima1 trima1s trima1 1k
rtrima0 trima0s trima0 1k

* summer B at mid-code, no calibration
vmid mids 0 {vdd}
rtrimb5 mids trimb5 1k
rtrimb4 vss trimb4 1k
rtrimb3 vss trimb3 1k
rtrimb2 vss trimb2 1k
rtrimb1 vss trimb1 1k
rtrimb0 vss trimb0 1k
vcal cals 0 0
rcal cals cal 1k

* every tap code zero, so the bit lines hold VCMS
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

* both summers on the bus, A trimmed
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

* Use the whole-circuit solver settings. With vntol=1e-5 and abstol=1e-10, reltol=1e-3 moved the largest
* step by 4 uV and DNL by 0.0002 LSB at ff_hot against the configuration's reltol=1e-4, at less than half
* the CPU time. The default vntol and abstol below left the span, step and DNL as they were.
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12

.control
save v(outap) v(outan) v(vtrh) v(vtrl)
tran 50p 425.05n 0 0.5n uic

* output at the end of each of A's amplify periods, where the ADC switch is about to open
linearize v(outap) v(outan) v(vtrh) v(vtrl)
let step = time[1] - time[0]
if abs(step - 50p) > 1f
  echo "trim: the linearized record is not on a 50 ps grid"
  quit 1
end
let codes = vector(19)
let outputs = vector(19)
let levels = vector(19)
let index = 0
while index < 19
  let code = 24 + index
  if index = 17
    let code = 0
  end
  if index = 18
    let code = 63
  end
  let sample = floor((245n + 10n*index)/step + 0.5)
  let codes[index] = code
  let outputs[index] = v(outap)[sample] - v(outan)[sample]
  let levels[index] = v(vtrh)[sample] - v(vtrl)[sample]
  let index = index + 1
end

* trim level pair as the arrays load it
let levels_mv = 1000*mean(levels)
echo "levels_mv = $&levels_mv"

* code and differential output for scripts/trim.py
setplot new
let code = tran2.codes
let output = tran2.outputs
setscale code
set wr_vecnames
set wr_singlescale
wrdata trim.dat output
.endc
.end
