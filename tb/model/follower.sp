model follower: differential transfer of the input followers into the tap switches and the delay line

* supplies and bias, ramped and released from rest
vdd vdd 0 pwl(0 0 10n {vdd})
ven ensrc 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ensrc en 1k
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd 0 bias
vfol vdd vddf 0

* calibration select low from the start, so the followers take INP and INN
vcal calsrc 0 0
rcal calsrc cal 1k

* staircase of nine differential levels around 0.85 V, 50 Ohm a side, 8 ns each from 240 ns
.param cm=0.85
vip ipsrc 0 pwl(0 {cm-0.12} 240n {cm-0.12} 248n {cm-0.12} 248.05n {cm-0.09} 256n {cm-0.09} 256.05n {cm-0.06}
+ 264n {cm-0.06} 264.05n {cm-0.03} 272n {cm-0.03} 272.05n {cm} 280n {cm} 280.05n {cm+0.03} 288n {cm+0.03} 288.05n {cm+0.06}
+ 296n {cm+0.06} 296.05n {cm+0.09} 304n {cm+0.09} 304.05n {cm+0.12})
vin insrc 0 pwl(0 {cm+0.12} 240n {cm+0.12} 248n {cm+0.12} 248.05n {cm+0.09} 256n {cm+0.09} 256.05n {cm+0.06}
+ 264n {cm+0.06} 264.05n {cm+0.03} 272n {cm+0.03} 272.05n {cm} 280n {cm} 280.05n {cm-0.03} 288n {cm-0.03} 288.05n {cm-0.06}
+ 296n {cm-0.06} 296.05n {cm-0.09} 304n {cm-0.09} 304.05n {cm-0.12})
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

.save v(vdd) v(inp) v(inn) v(bufp) v(bufn) v(biasok)
.tran 50p 312n 0 0.5n uic

.control
run
let vind = v(inp) - v(inn)
let voutd = v(bufp) - v(bufn)
let vcm = 0.5*(v(bufp) + v(bufn))

* bias up well before the staircase
let half = vecmax(v(vdd))/2
let biasok_at = -1
meas tran biasok_at when v(biasok)=half rise=1
if biasok_at < 0 | biasok_at > 230n
  echo "model follower: BIASOK did not rise before the staircase"
  quit 1
end

* levels at the end of each step
linearize vind voutd vcm
set wr_singlescale
set wr_vecnames
wrdata follower.dat vind voutd vcm
.endc
.end
