bias start-up from supply ramp and from power-down release

* supplies and enable
* The supply ramps with EN already high, EN then drops at 600 ns and returns at 1000 ns.
vdd vdd 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vdd})
vmid mid 0 pwl(0 0 100n {vdd/2})
ven ensrc 0 pwl(0 0 100n {vdd} 600n {vdd} 600.1n 0 1000n 0 1000.1n {vdd})
ren ensrc en 1k

* device under test
xbias en nbias pbias biasok vcmi vcms vicm vocm vtrh vtrl vdd 0 bias

* unit mirrors that carry the measured current
vin mid dn 0
xmn dn nbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
vip dp mid 0
xmp dp pbias vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* gate loads of the follower tails and the OTA sources
xnload mid nbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=60
xpload mid pbias vddl vddl sg13_lv_pmos w=2u l=0.5u ng=1 m=120
xwn nbias 0 cparasitic c=50f
xwp pbias 0 cparasitic c=50f
xwok biasok 0 cparasitic c=5f

.save v(vdd) v(biasok) v(vcmi) v(vcms) v(vicm) v(vocm) v(vtrh) v(vtrl) i(vdd) i(vin) i(vip)
.tran 0.2n 1500n

.control
run

* final values after each start
let half = 0.5*v(vdd)[length(v(vdd))-1]
let failed = 0
let in_ramp = -1
let ip_ramp = -1
let in_en = -1
let ip_en = -1
meas tran in_ramp find i(vin) at=590n
meas tran ip_ramp find i(vip) at=590n
meas tran in_en find i(vin) at=1490n
meas tran ip_en find i(vip) at=1490n
if in_ramp <= 0 or ip_ramp <= 0 or in_en <= 0 or ip_en <= 0
  let failed = 1
end

* last exit from the 1 % band
let nerr_ramp = abs(i(vin)/in_ramp - 1)
let perr_ramp = abs(i(vip)/ip_ramp - 1)
let nerr_en = abs(i(vin)/in_en - 1)
let perr_en = abs(i(vip)/ip_en - 1)
let tn_ramp = -1
let tp_ramp = -1
let tn_en = -1
let tp_en = -1
meas tran tn_ramp when nerr_ramp=0.01 cross=last from=0 to=595n
meas tran tp_ramp when perr_ramp=0.01 cross=last from=0 to=595n
meas tran tn_en when nerr_en=0.01 cross=last from=1000n to=1495n
meas tran tp_en when perr_en=0.01 cross=last from=1000n to=1495n
if tn_ramp < 0 or tp_ramp < 0 or tn_en < 1000n or tp_en < 1000n
  let failed = 1
end

* BIASOK rise after each start
let ok_ramp = -1
let ok_en = -1
meas tran ok_ramp when v(biasok)=half rise=1 from=0 to=595n
meas tran ok_en when v(biasok)=half rise=1 from=1000n to=1495n
let okmax = -1
meas tran okmax max v(biasok) from=0 to=100n
if ok_ramp < 0 or ok_en < 1000n or okmax < 0
  let failed = 1
end

* power-down state
let ioff = 1
let okoff = 1
meas tran ioff find i(vdd) at=990n
meas tran okoff find v(biasok) at=990n
if okoff > 0.1
  echo "startup: BIASOK is high in power-down"
  let failed = 1
end

* levels at the end of the first start
let vcmi_v = -1
let vcms_v = -1
let vicm_v = -1
let vocm_v = -1
let vtrh_v = -1
let vtrl_v = -1
meas tran vcmi_v find v(vcmi) at=590n
meas tran vcms_v find v(vcms) at=590n
meas tran vicm_v find v(vicm) at=590n
meas tran vocm_v find v(vocm) at=590n
meas tran vtrh_v find v(vtrh) at=590n
meas tran vtrl_v find v(vtrl) at=590n
if vcmi_v < 0 or vcms_v < 0 or vicm_v < 0 or vocm_v < 0 or vtrh_v < 0 or vtrl_v < 0
  let failed = 1
end

if failed = 0
  let ramp_ns = 1e9*max(tn_ramp, tp_ramp)
  let en_ns = 1e9*(max(tn_en, tp_en) - 1000n)
  let settle_ns = max(ramp_ns, en_ns)
  let okr_ns = 1e9*ok_ramp
  let oke_ns = 1e9*(ok_en - 1000n)
  let biasok_ns = max(okr_ns, oke_ns)
  let nbias_ua = 1e6*in_en
  let pbias_ua = 1e6*ip_en
  let off_ua = -1e6*ioff
  let on_ua = -1e6*i(vdd)[length(v(vdd))-1]
  echo "settle_ns = $&settle_ns"
  echo "ramp_settle_ns = $&ramp_ns"
  echo "en_settle_ns = $&en_ns"
  echo "biasok_ns = $&biasok_ns"
  echo "ramp_biasok_peak_v = $&okmax"
  echo "ramp_biasok_ns = $&okr_ns"
  echo "en_biasok_ns = $&oke_ns"
  echo "nbias_ua = $&nbias_ua"
  echo "pbias_ua = $&pbias_ua"
  echo "on_ua = $&on_ua"
  echo "off_ua = $&off_ua"
  echo "vcmi_v = $&vcmi_v"
  echo "vcms_v = $&vcms_v"
  echo "vicm_v = $&vicm_v"
  echo "vocm_v = $&vocm_v"
  echo "vtrh_v = $&vtrh_v"
  echo "vtrl_v = $&vtrl_v"
else
  echo "startup: a measure failed, no figure printed"
end
.endc
.end
