inbuf: follower gain, common mode and settling into the tap switches and the delay line, biased by the bias cell

* supplies and bias, ramped and released from rest
vdd vdd 0 pwl(0 0 10n {vdd})
ven ensrc 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ensrc en 1k
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd 0 bias
vfol vdd vddf 0

* calibration select, high until 320 ns
vcal calsrc 0 pwl(0 {vdd} 320n {vdd} 320.1n 0)
rcal calsrc cal 1k

* differential input around 0.85 V, 50 Ohm a side
* Steps: +-120 mV at 330 ns, then full scale +-200 mV at 340 ns and 350 ns.
.param cm=0.85
vip ipsrc 0 pwl(0 {cm+0.1} 320n {cm+0.1} 320.1n {cm-0.06} 330n {cm-0.06} 330.05n {cm+0.06} 340n {cm+0.06} 340.05n {cm-0.1} 350n {cm-0.1} 350.05n {cm+0.1})
vin insrc 0 pwl(0 {cm-0.1} 320n {cm-0.1} 320.1n {cm+0.06} 330n {cm+0.06} 330.05n {cm-0.06} 340n {cm-0.06} 340.05n {cm+0.1} 350n {cm+0.1} 350.05n {cm-0.1})
rip ipsrc inp 50
rin insrc inn 50

* device under test
xbuf inp inn vicm cal nbias bufp bufn vddf 0 inbuf

* tap switches, every code at +15
vcodeon codeon 0 {vdd}
vcodeoff codeoff 0 0
xtap0 bufp bufn vcms codeoff codeon codeon codeon codeon bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n vdd 0 tapdac
xtap1 bufp bufn vcms codeoff codeon codeon codeon codeon bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n vdd 0 tapdac
xtap2 bufp bufn vcms codeoff codeon codeon codeon codeon bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n vdd 0 tapdac
xtap3 bufp bufn vcms codeoff codeon codeon codeon codeon bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n vdd 0 tapdac

* bit lines past all five slots, about 150 um each
xwbl03p bl03p 0 cparasitic c=20f
xwbl03n bl03n 0 cparasitic c=20f
xwbl02p bl02p 0 cparasitic c=20f
xwbl02n bl02n 0 cparasitic c=20f
xwbl01p bl01p 0 cparasitic c=20f
xwbl01n bl01n 0 cparasitic c=20f
xwbl00p bl00p 0 cparasitic c=20f
xwbl00n bl00n 0 cparasitic c=20f
xwbl13p bl13p 0 cparasitic c=20f
xwbl13n bl13n 0 cparasitic c=20f
xwbl12p bl12p 0 cparasitic c=20f
xwbl12n bl12n 0 cparasitic c=20f
xwbl11p bl11p 0 cparasitic c=20f
xwbl11n bl11n 0 cparasitic c=20f
xwbl10p bl10p 0 cparasitic c=20f
xwbl10n bl10n 0 cparasitic c=20f
xwbl23p bl23p 0 cparasitic c=20f
xwbl23n bl23n 0 cparasitic c=20f
xwbl22p bl22p 0 cparasitic c=20f
xwbl22n bl22n 0 cparasitic c=20f
xwbl21p bl21p 0 cparasitic c=20f
xwbl21n bl21n 0 cparasitic c=20f
xwbl20p bl20p 0 cparasitic c=20f
xwbl20n bl20n 0 cparasitic c=20f
xwbl33p bl33p 0 cparasitic c=20f
xwbl33n bl33n 0 cparasitic c=20f
xwbl32p bl32p 0 cparasitic c=20f
xwbl32n bl32n 0 cparasitic c=20f
xwbl31p bl31p 0 cparasitic c=20f
xwbl31n bl31n 0 cparasitic c=20f
xwbl30p bl30p 0 cparasitic c=20f
xwbl30n bl30n 0 cparasitic c=20f

* delay line: slot 0 acquires with its top plates on VCMI, the other four hold and nothing is read
vacq acqon 0 {vdd}
vhold acqoff 0 0
xslot0
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acqon acqoff acqon acqoff acqoff acqoff acqoff vcmi vcmi vcmi vdd 0 slot
xslot1
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acqoff acqon acqoff acqoff acqoff acqoff acqoff vcmi vcmi vcmi vdd 0 slot
xslot2
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acqoff acqon acqoff acqoff acqoff acqoff acqoff vcmi vcmi vcmi vdd 0 slot
xslot3
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acqoff acqon acqoff acqoff acqoff acqoff acqoff vcmi vcmi vcmi vdd 0 slot
xslot4
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acqoff acqon acqoff acqoff acqoff acqoff acqoff vcmi vcmi vcmi vdd 0 slot
.include ../spice/slot.sp

.save v(vdd) v(inp) v(inn) v(bufp) v(bufn) v(biasok) i(vfol)
.tran 50p 360n 0 0.5n uic

.control
run
let vind = v(inp) - v(inn)
let voutd = v(bufp) - v(bufn)
let vcm = 0.5*(v(bufp) + v(bufn))
let failed = 0

* bias up well before the steps
let half = vecmax(v(vdd))/2
let biasok_at = -1
meas tran biasok_at when v(biasok)=half rise=1
if biasok_at < 0 | biasok_at > 280n
  echo "inbuf: BIASOK did not rise before the calibration phase ended"
  let failed = 1
end

* settled levels before each step
let in_lo = 1
let in_hi = 1
let out_lo = 1
let out_hi = 1
let out_fs = 1
let out_end = 1
let out_cal = 1
let cm_level = -1
let cal_cm_level = -1
let ifol = 1
meas tran in_lo find vind at=329.9n
meas tran in_hi find vind at=339.9n
meas tran out_lo find voutd at=329.9n
meas tran out_hi find voutd at=339.9n
meas tran out_fs find voutd at=349.9n
meas tran out_end find voutd at=359.9n
meas tran out_cal find voutd at=319.9n
meas tran cm_level find vcm at=339.9n
meas tran cal_cm_level find vcm at=319.9n
meas tran ifol find i(vfol) at=319.9n
if in_lo > 0 or in_hi < 0 or out_lo > 0 or out_hi < 0 or out_fs > 0 or out_end < 0 or cm_level < 0 or cal_cm_level < 0
  let failed = 1
end

* last exit from the 0.1 % band after each step
let err_small = abs((voutd - out_hi)/(out_hi - out_lo))
let err_fs = abs((voutd - out_end)/(out_end - out_fs))
let t_small = -1
let t_fs = -1
meas tran t_small when err_small=0.001 cross=last from=330n to=339.9n
meas tran t_fs when err_fs=0.001 cross=last from=350n to=359.9n
if t_small < 330n or t_fs < 350n
  let failed = 1
end

if failed = 0
  let gain = (out_hi - out_lo)/(in_hi - in_lo)
  let settle_ns = 1e9*(t_small - 330n)
  let fs_settle_ns = 1e9*(t_fs - 350n)
  let cal_mv = 1e3*abs(out_cal)
  let current_ua = 0.5e6*ifol
  echo "gain = $&gain"
  echo "cm_v = $&cm_level"
  echo "settle_ns = $&settle_ns"
  echo "fs_settle_ns = $&fs_settle_ns"
  echo "cal_mv = $&cal_mv"
  echo "cal_cm_v = $&cal_cm_level"
  echo "current_ua = $&current_ua"
else
  echo "inbuf: a measure failed, no figure printed"
end
.endc
.end
