* comparator block bench

* Supplies
vsupply vdd 0 {vdd}
vload vddload 0 {vdd}

* Inputs at 0.375 VDD, 0.5 mV differential, sign alternating every strobe
* OTA B's inputs carry the opposite sign, so a leaking mux flips the decision.
.param vcm={0.375*vdd} vhalf=0.25m
vap srcap 0 pulse({vcm-vhalf} {vcm+vhalf} 0.5n 50p 50p 4.95n 10n)
van srcan 0 pulse({vcm+vhalf} {vcm-vhalf} 0.5n 50p 50p 4.95n 10n)
vbp srcbp 0 pulse({vcm+vhalf} {vcm-vhalf} 0.5n 50p 50p 4.95n 10n)
vbn srcbn 0 pulse({vcm-vhalf} {vcm+vhalf} 0.5n 50p 50p 4.95n 10n)
rap srcap inap 1k
ran srcan inan 1k
rbp srcbp inbp 1k
rbn srcbn inbn 1k

* OTA output capacitance at each pin (ADC sampling capacitor)
cap inap 0 200f
can inan 0 200f
cbp inbp 0 200f
cbn inbn 0 200f

* Controls: SEL moves to OTA B after the eighth strobe
vstrobe srcstrobe 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
vsel srcsel 0 pwl(0 0 39.6n 0 39.65n {vdd})
vcal srccal 0 pwl(0 0 0.5n 0 0.55n {vdd})
rstrobe srcstrobe strobe 1k
rsel srcsel sel 1k
rcal srccal cal 1k

* Die temperature for the noise estimate
btemp kelvin 0 v=temper+273.15

* Comparator, loaded by a logic input
* Minimum inverter for the logic input behind COMP
xdut inap inan inbp inbn sel cal strobe comp vdd 0 comparator
xloadp compb comp vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadn compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.tran 5p 82n

.control
set num_threads=1
save strobe comp inap inan srcap srcan vdd kelvin vsupply#branch xdut.latchn @n.xdut.xminp.nsg13_lv_pmos[gm] @n.xdut.xminn.nsg13_lv_pmos[gm]
run

* Threshold from the supply
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Check every decision and time every toggle of COMP
let wrong = 0
let failed = 0
let slowest = 0
let index = 1
repeat 16
  let edge = 2n + (index - 1) * 5n
  let before = edge - 1n
  let after = edge + 1n
  let sample = edge + 2.4n
  let next = edge + 5n
  let level = -10
  meas tran level find v(comp) at=sample
  if level lt -5
    let failed = failed + 1
  end
  let positive = (floor(index / 2) * 2 ne index)
  if index > 8
    let positive = 1 - positive
  end
  let decided = (level gt half)
  if decided ne positive
    let wrong = wrong + 1
  end
  if index gt 2 & index ne 9
    let strobe_at = -1
    let comp_at = -1
    meas tran strobe_at when v(strobe)=half rise=1 from=before to=after
    meas tran comp_at when v(comp)=half cross=1 from=edge to=next
    if strobe_at < 0 | comp_at < 0
      let failed = failed + 1
    else
      let delay = comp_at - strobe_at
      if delay gt slowest
        let slowest = delay
      end
    end
  end
  let index = index + 1
end

* Supply current over ten strobes with OTA A selected
let current = 0
meas tran current avg i(vsupply) from=2n to=52n

* Kickback at the input pins
let cm_kick = 0
let diff_kick = 0
let cmkick = abs(v(inap) + v(inan) - v(srcap) - v(srcan)) / 2
let diffkick = abs(v(inap) - v(inan) - v(srcap) + v(srcan))
meas tran cm_kick max cmkick from=2n to=82n
meas tran diff_kick max diffkick from=2n to=82n

* Estimate the input-referred noise from the pair's gm integrated over the second strobe
* The window runs from STROBE to the winning latch node at a tenth of VDD. The noise
* factor 1.5 is the largest white-noise value (1 GHz) of .noise runs of one input device
* at its integration bias at the three corners, rounded up.
let die_kelvin = -1
let start = -1
let stop = -1
let gm_area = -1
let gm_pair = (@n.xdut.xminp.nsg13_lv_pmos[gm] + @n.xdut.xminn.nsg13_lv_pmos[gm]) / 2
let tenth = supply / 10
meas tran die_kelvin find v(kelvin) at=1n
meas tran start when v(strobe)=half rise=1 from=11n to=13n
meas tran stop when v(xdut.latchn)=tenth rise=1 from=start to=15n
meas tran gm_area integ gm_pair from=start to=stop
if die_kelvin < 0 | start < 0 | stop < 0 | gm_area le 0
  let failed = failed + 1
end

* Kickback while the pair integrates, before the latch takes over
let early_kick = 0
meas tran early_kick max diffkick from=start to=stop

if supply < 0 | failed > 0 | current = 0 | cm_kick = 0 | diff_kick = 0 | early_kick = 0
  echo "comparator: a measurement failed, no figures printed"
else
  let decision_ns = slowest / 1n
  let current_ua = -current / 1u
  let cm_kick_mv = cm_kick / 1m
  let diff_kick_uv = diff_kick / 1u
  let early_kick_uv = early_kick / 1u
  let noise_uv = sqrt(4 * 1.380649e-23 * die_kelvin * 1.5 / gm_area) / 1u
  let integration_ns = (stop - start) / 1n
  echo "wrong_decisions = $&wrong"
  echo "decision_ns = $&decision_ns"
  echo "current_ua = $&current_ua"
  echo "kick_cm_mv = $&cm_kick_mv"
  echo "kick_diff_uv = $&diff_kick_uv"
  echo "kick_integration_uv = $&early_kick_uv"
  echo "integration_ns = $&integration_ns"
  echo "noise_uv = $&noise_uv"
end
.endc

.end
