idle: supply current in power-down with CLK, PP and PTR running, held low from power-up and fallen from operation

* link sources and ADC loads
.include harness.inc

* enable low to 300 ns, high through start-up and operation, low again from 450 ns
ven ens 0 pwl(0 0 300.3n 0 300.35n {vdd} 450.3n {vdd} 450.35n 0)
ren ens en 1k

* logic outputs at their reset levels: CAL, SEL and DONE low, trims at mid-code
vlogichigh logichighs 0 {vdd}
vlogiclow logiclows 0 0
rtrima5 logichighs trima5_l 1k
rtrima4 logiclows trima4_l 1k
rtrima3 logiclows trima3_l 1k
rtrima2 logiclows trima2_l 1k
rtrima1 logiclows trima1_l 1k
rtrima0 logiclows trima0_l 1k
rtrimb5 logichighs trimb5_l 1k
rtrimb4 logiclows trimb4_l 1k
rtrimb3 logiclows trimb3_l 1k
rtrimb2 logiclows trimb2_l 1k
rtrimb1 logiclows trimb1_l 1k
rtrimb0 logiclows trimb0_l 1k
rcal logiclows cal_l 1k
rsel logiclows sel_l 1k
rdone logiclows done_l 1k

* codes all on
vcode codes 0 {vdd}
rc0s codes c0s 1k
rc0m3 codes c0m3 1k
rc0m2 codes c0m2 1k
rc0m1 codes c0m1 1k
rc0m0 codes c0m0 1k
rc1s codes c1s 1k
rc1m3 codes c1m3 1k
rc1m2 codes c1m2 1k
rc1m1 codes c1m1 1k
rc1m0 codes c1m0 1k
rc2s codes c2s 1k
rc2m3 codes c2m3 1k
rc2m2 codes c2m2 1k
rc2m1 codes c2m1 1k
rc2m0 codes c2m0 1k
rc3s codes c3s 1k
rc3m3 codes c3m3 1k
rc3m2 codes c3m2 1k
rc3m1 codes c3m1 1k
rc3m0 codes c3m0 1k

* input at its common mode, 50 Ohm a side
vinp inps 0 0.85
vinn inns 0 0.85
rinp inps inp 50
rinn inns inn 50

* supply branch of each block
vbias vdd vddbias 0
vinbuf vdd vddinbuf 0
vline vdd vddline 0
vsummers vdd vddsummers 0
vcomparator vdd vddcomparator 0
vphasegen vdd vddphasegen 0
vdrivers vdd vdddrivers 0
vlogic vdd vddlogic 0

* calibration logic's leakage
* The co-simulated logic draws nothing, so its branch draws the bound of spice/logic_supply.sp: the routed
* logic's power-down leakage at the slow Liberty (1.08 V, 125 C) times 12, the most that the kit's netlists of
* its cells leak at ff, 1.32 V, 85 C over that corner. The kit has no Liberty at ff_hot.
.include ../spice/logic_supply.sp
xlogic vddlogic vss logic_leakage_bound

* The core below repeats spice/core.sp with each block on its own supply branch, the tap switches in the delay line's.

* bias and reference ladder
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vddbias vss bias

* input followers
xbuf inp inn vicm cal nbias bufp bufn vddinbuf vss inbuf

* tap sign and bit selection
xtap0 bufp bufn vcms c0s c0m3 c0m2 c0m1 c0m0 bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n vddline vss tapdac
xtap1 bufp bufn vcms c1s c1m3 c1m2 c1m1 c1m0 bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n vddline vss tapdac
xtap2 bufp bufn vcms c2s c2m3 c2m2 c2m1 c2m0 bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n vddline vss tapdac
xtap3 bufp bufn vcms c3s c3m3 c3m2 c3m1 c3m0 bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n vddline vss tapdac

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
+ acq0 acqb0 top0 rd1 rd2 rd3 rd4 vcmi sump sumn vddline vss slot
xslot1
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq1 acqb1 top1 rd2 rd3 rd4 rd0 vcmi sump sumn vddline vss slot
xslot2
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq2 acqb2 top2 rd3 rd4 rd0 rd1 vcmi sump sumn vddline vss slot
xslot3
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq3 acqb3 top3 rd4 rd0 rd1 rd2 vcmi sump sumn vddline vss slot
xslot4
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq4 acqb4 top4 rd0 rd1 rd2 rd3 vcmi sump sumn vddline vss slot

* ping-pong summers
xsuma sump sumn ampa rsta trima5 trima4 trima3 trima2 trima1 trima0 vcmi vocm vtrh vtrl pbias nbias outap outan vddsummers vss summer
xsumb sump sumn ampb rstb trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vcmi vocm vtrh vtrl pbias nbias outbp outbn vddsummers vss summer

* calibration comparator
xcmp outap outan outbp outbn sel cal strobe comp vddcomparator vss comparator

* phases and switch drivers
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vddphasegen vss phasegen

* output drivers of the logic, sized as in the top level
.subckt driver in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xmn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends driver
xdrvtrima5 trima5_l trima5 vdddrivers vss driver
xdrvtrima4 trima4_l trima4 vdddrivers vss driver
xdrvtrima3 trima3_l trima3 vdddrivers vss driver
xdrvtrima2 trima2_l trima2 vdddrivers vss driver
xdrvtrima1 trima1_l trima1 vdddrivers vss driver
xdrvtrima0 trima0_l trima0 vdddrivers vss driver
xdrvtrimb5 trimb5_l trimb5 vdddrivers vss driver
xdrvtrimb4 trimb4_l trimb4 vdddrivers vss driver
xdrvtrimb3 trimb3_l trimb3 vdddrivers vss driver
xdrvtrimb2 trimb2_l trimb2 vdddrivers vss driver
xdrvtrimb1 trimb1_l trimb1 vdddrivers vss driver
xdrvtrimb0 trimb0_l trimb0 vdddrivers vss driver
xdrvcal cal_l cal vdddrivers vss driver
xdrvsel sel_l sel vdddrivers vss driver
xdrvdone done_l done vdddrivers vss driver

.include ../spice/slot.sp
.include ../spice/summer.sp

* transient: the clock and logic sources draw their own current, so only the supply branches are measured
.tran 50p 710n 0 0.5n uic
* Use ngspice's default solver here. With a zero-volt source in every supply branch, KLU took ten times the
* CPU time after EN and stopped on a timestep too small during the supply ramp.
.option reltol=1e-3 vntol=1e-6 abstol=1e-12
.save i(vdd) i(vbias) i(vinbuf) i(vline) i(vsummers) i(vcomparator) i(vphasegen) i(vdrivers) i(vlogic) v(vdd) v(en) v(biasok)
+ v(lclk) v(ppl) v(strobe) v(comp) v(acq0) v(acqb0) v(top0) v(rd0) v(ampa) v(rsta) v(ampb) v(rstb)
.control
run
let supply = vecmax(v(vdd))
let half = supply/2
let failed = 0

* check that the core ran before EN fell
let biasok_at = -1
let lclk_swing = -1
meas tran biasok_at when v(biasok)=half rise=1 from=300n to=450n
meas tran lclk_swing pp v(lclk) from=400n to=450n
if biasok_at < 300n | lclk_swing < 0.9*supply
  echo "idle: the core never reached operation before EN fell"
  let failed = failed + 1
end

* read both cases: EN held low for 250 ns from power-up, and 210 ns after EN fell from operation
* The held case is read late because the summers' floating nodes leak down for about 200 ns after the ramp.
let worst = 0
let transistors = 0
let logic = 0
let switching = 0
let swing_failures = 0
let index = 0
foreach start 250n 660n
  let index = index + 1
  if index = 1
    set case = held
  else
    set case = fallen
  end
  let stop = $start + 50n
  let blocks = 0
  foreach block bias inbuf line summers comparator phasegen drivers logic
    let current = 1
    meas tran current avg i(v$block) from=$start to=$&stop
    if current ge 1
      let failed = failed + 1
    end
    let block_ua = current*1e6
    let blocks = blocks + current
    echo {$case}_{$block}_ua = $&block_ua
  end
  let total = 1
  meas tran total avg i(vdd) from=$start to=$&stop
  let total = -total
  if abs(total - blocks) > 1n + 0.01*abs(total)
    echo "idle: the supply branches do not add up to the supply current"
    let failed = failed + 1
  end
  let logic_current = 1
  meas tran logic_current avg i(vlogic) from=$start to=$&stop
  let total_ua = total*1e6
  let transistors_ua = (total - logic_current)*1e6
  echo {$case}_transistors_ua = $&transistors_ua
  let worst = max(worst, total_ua)
  let transistors = max(transistors, transistors_ua)
  let logic = max(logic, logic_current*1e6)

  * check that every switch drive and logic clock stays still
  foreach node lclk ppl strobe comp acq0 acqb0 top0 rd0 ampa rsta ampb rstb
    let swing = -1
    meas tran swing pp v($node) from=$start to=$&stop
    if swing < 0
      let failed = failed + 1
    end
    if swing > 0.1*supply
      echo "idle: $node switches by $&swing V with EN low ($case)"
      let swing_failures = swing_failures + 1
    end
    let switching = max(switching, swing)
  end
end

if failed > 0
  echo "idle: a measurement failed, no figures printed"
else
  let switching_mv = switching*1000
  echo "logic_leakage_bound_ua = $&logic"
  echo "transistor_current_ua = $&transistors"
  echo "current_ua = $&worst"
  echo "switching_mv = $&switching_mv"
  echo "switching_failures = $&swing_failures"
end
.endc
