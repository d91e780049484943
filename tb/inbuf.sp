input follower gain, common mode and settling into the bit-line load

* supplies and bias
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias en nbias pbias biasok vcmi vcms vicm vocm vtrh vtrl vdd 0 bias
vfol vdd vddf 0

* calibration select, high until 320 ns
vcal calsrc 0 pwl(0 {vdd} 320n {vdd} 320.1n 0)
rcal calsrc cal 1k

* differential input around 0.85 V through 1 kOhm
* Steps: +-120 mV at 330 ns, then full scale +-200 mV at 340 ns and 350 ns.
.param cm=0.85
vip ipsrc 0 pwl(0 {cm+0.1} 320n {cm+0.1} 320.1n {cm-0.06} 330n {cm-0.06} 330.05n {cm+0.06} 340n {cm+0.06} 340.05n {cm-0.1} 350n {cm-0.1} 350.05n {cm+0.1})
vin insrc 0 pwl(0 {cm-0.1} 320n {cm-0.1} 320.1n {cm+0.06} 330n {cm+0.06} 330.05n {cm-0.06} 340n {cm-0.06} 340.05n {cm+0.1} 350n {cm+0.1} 350.05n {cm-0.1})
rip ipsrc inp 1k
rin insrc inn 1k

* device under test
xbuf inp inn vicm cal nbias bufp bufn vddf 0 inbuf

* acquiring slot's units and tree wiring
xcp bufp 0 cap_cmim w=1.8e-6 l=1.8e-6 m=60
xcn bufn 0 cap_cmim w=1.8e-6 l=1.8e-6 m=60
xwp bufp 0 cparasitic c=50f
xwn bufn 0 cparasitic c=50f

.save v(inp) v(inn) v(bufp) v(bufn) i(vfol)
.tran 10p 360n

.control
run
let vind = v(inp) - v(inn)
let voutd = v(bufp) - v(bufn)
let vcm = 0.5*(v(bufp) + v(bufn))
let failed = 0

* settled levels before each step
let in_lo = 1
let in_hi = 1
let out_lo = 1
let out_hi = 1
let out_fs = 1
let out_end = 1
let out_cal = 1
let cm_v = -1
let cal_cm_v = -1
let ifol = 1
meas tran in_lo find vind at=329.9n
meas tran in_hi find vind at=339.9n
meas tran out_lo find voutd at=329.9n
meas tran out_hi find voutd at=339.9n
meas tran out_fs find voutd at=349.9n
meas tran out_end find voutd at=359.9n
meas tran out_cal find voutd at=319.9n
meas tran cm_v find vcm at=339.9n
meas tran cal_cm_v find vcm at=319.9n
meas tran ifol find i(vfol) at=319.9n
if in_lo > 0 or in_hi < 0 or out_lo > 0 or out_hi < 0 or out_fs > 0 or out_end < 0 or cm_v < 0 or cal_cm_v < 0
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
  echo "cm_v = $&cm_v"
  echo "settle_ns = $&settle_ns"
  echo "fs_settle_ns = $&fs_settle_ns"
  echo "cal_mv = $&cal_mv"
  echo "cal_cm_v = $&cal_cm_v"
  echo "current_ua = $&current_ua"
else
  echo "inbuf: a measure failed, no figure printed"
end
.endc
.end
