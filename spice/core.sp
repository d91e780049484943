* baytap analog core

* Everything but the calibration logic: the benches that run without it
* drive CAL, SEL and the trim codes from their own sources.
.subckt core inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0
+ c1s c1m3 c1m2 c1m1 c1m0
+ c2s c2m3 c2m2 c2m1 c2m0
+ c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss

* bias and reference ladder
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd vss bias

* input followers
xbuf inp inn vicm cal nbias bufp bufn vdd vss inbuf

* tap sign and bit selection
xtap0 bufp bufn vcms c0s c0m3 c0m2 c0m1 c0m0 bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n vdd vss tapdac
xtap1 bufp bufn vcms c1s c1m3 c1m2 c1m1 c1m0 bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n vdd vss tapdac
xtap2 bufp bufn vcms c2s c2m3 c2m2 c2m1 c2m0 bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n vdd vss tapdac
xtap3 bufp bufn vcms c3s c3m3 c3m2 c3m1 c3m0 bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n vdd vss tapdac

* bit lines run past all five slots, about 150 um each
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

* ping-pong summers
xsuma sump sumn ampa rsta trima5 trima4 trima3 trima2 trima1 trima0 vcmi vocm vtrh vtrl pbias nbias outap outan vdd vss summer
xsumb sump sumn ampb rstb trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vcmi vocm vtrh vtrl pbias nbias outbp outbn vdd vss summer

* calibration comparator
xcmp outap outan outbp outbn sel cal strobe comp vdd vss comparator

* phases and switch drivers
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vdd vss phasegen
.ends core

.include slot.sp
.include summer.sp
