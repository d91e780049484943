summing amplifier loop gain with its bias, references and phases
.include spice/slot.sp
.include spice/summer.sp

.param va=1 ia=0 nph=180 amp=1

* supply and enable
vdd vdd 0 {vdd}
vss vss 0 0
ven ens 0 {vdd}
ren ens en 1k

* clock, ping-pong and pointer held where phasegen gives A's amplify phase (amp=1) or its reset phase (amp=0)
* With PTR0 high, slot 0 acquires and the units on RD0 are read.
vclk clks 0 0
rclk clks clk 1k
vpp pps 0 {amp*vdd}
rpp pps pp 1k
vptr0 ptr0s 0 {vdd}
rptr0 ptr0s ptr0 1k
rptr1 vss ptr1 1k
rptr2 vss ptr2 1k
rptr3 vss ptr3 1k
rptr4 vss ptr4 1k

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

* summer A with its loop opened at the OTA outputs, summer B in the other phase
xsuma sump sumn ampa rsta trima5 trima4 trima3 trima2 trima1 trima0 vcmi vocm vtrh vtrl pbias nbias otap otan outap outan cmca cmra vdd vss sumcore
xsumb sump sumn ampb rstb trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vcmi vocm vtrh vtrl pbias nbias outbp outbn outbp outbn cmcb cmrb vdd vss sumcore

* phases and switch drivers
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vdd vss phasegen
xwlclk lclk vss cparasitic c=5f
xwppl ppl vss cparasitic c=5f
xwstrobe strobe vss cparasitic c=20f

* ADC sampling loads, each switch closed while its OTA amplifies
vsampa sampas 0 {amp*vdd}
rsampa sampas sampa 1k
vsampb sampbs 0 {(1-amp)*vdd}
rsampb sampbs sampb 1k
xsap outap sampa adcap vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsan outan sampa adcan vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbp outbp sampb adcbp vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsbn outbn sampb adcbn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcap adcap vss cap_cmim w=11.5u l=11.5u m=1
xcan adcan vss cap_cmim w=11.5u l=11.5u m=1
xcbp adcbp vss cap_cmim w=11.5u l=11.5u m=1
xcbn adcbn vss cap_cmim w=11.5u l=11.5u m=1

* Tian probes, odd (nph=180) or even (nph=0) excitation
vprp otap outap dc 0 ac {va} 0
iprp 0 outap dc 0 ac {ia} 0
vprn otan outan dc 0 ac {va} {nph}
iprn 0 outan dc 0 ac {ia} {nph}

* The nodes that float in the amplify phase get their levels through 1 GH, which is open above 1 MHz:
* outputs at VOCM, summing nodes at VCMI, and each CMFB control at its replica level.
lbop outap vocm 1G
lbon outan vocm 1G
lbbp outbp vocm 1G
lbbn outbn vocm 1G
lbsp sump vcmi 1G
lbsn sumn vcmi 1G
lbca cmca cmra 1G
lbcb cmcb cmrb 1G

* Plates of the units that neither acquire nor read float, so every node gets 1 GOhm to ground for the operating point.
.option rshunt=1e9

.control
op
if v(biasok) < 0.5*v(vdd) or v(vcmi) < 0.1 or v(vocm) < 0.3
  echo "loop: the bias cell is not at its operating point"
  quit 1
end
save outap i(vprp)

* differential loop, amplify phase
* Tian's method from the P-side probe: Tv and Ti from the two runs, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1meg 20g
let vb1 = v(outap)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac1.vb1+1)/ac1.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
let dm_dc = -1000
let dm_ph = 1000
meas ac dm_dc find tdb at=1meg
meas ac dm_fu when tdb=0 fall=1
meas ac dm_ph find tph when tdb=0 fall=1
if dm_dc < 0 or dm_ph > 180
  echo "loop: the differential loop has no gain or no crossing in the amplify phase"
  quit 1
end
let dm_pm = 180 + dm_ph
set dm_pm = $&dm_pm

* common-mode loop, amplify phase
alterparam va=1
alterparam ia=0
alterparam nph=0
reset
ac dec 40 1meg 20g
let vb1 = v(outap)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac3.vb1+1)/ac3.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
let cm_dc = -1000
let cm_ph = 1000
meas ac cm_dc find tdb at=1meg
meas ac cm_fu when tdb=0 fall=1
meas ac cm_ph find tph when tdb=0 fall=1
if cm_dc < 0 or cm_ph > 180
  echo "loop: the common-mode loop has no gain or no crossing in the amplify phase"
  quit 1
end
let cm_pm = 180 + cm_ph
set cm_pm = $&cm_pm

* differential loop, reset phase
alterparam va=1
alterparam ia=0
alterparam nph=180
alterparam amp=0
reset
ac dec 40 1meg 20g
let vb1 = v(outap)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac5.vb1+1)/ac5.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
let rst_peak_db = -1000
meas ac rst_peak_db max tdb
if rst_peak_db < -999
  echo "loop: the reset-phase loop gain was not measured"
  quit 1
end

* The reset phase has no crossing while its loop gain stays below 0 dB.
let pm = $dm_pm
if rst_peak_db > 0
  let rst_ph = 1000
  meas ac rst_ph find tph when tdb=0 fall=1
  if rst_ph > 180
    echo "loop: the reset-phase loop gain has no crossing"
    quit 1
  end
  let rst_pm = 180 + rst_ph
  if rst_pm < pm
    let pm = rst_pm
  end
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $cm_pm"
.endc
.end
