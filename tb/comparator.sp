comparator: decisions, speed, kickback and noise estimate, strobed by the phase generator on VOCM

* supplies, ramped so that the bias starts from rest
vsupply vdd 0 pwl(0 0 10n {vdd})
vcomparator vdd vddcmp 0
vload vddload 0 {vdd}

* bias cell for VOCM, released at 12.3 ns
ven ensrc 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ensrc en 1k
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd 0 bias

* clock, ping-pong phase and pointer into the phase generator, 1 kOhm and 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
vpp ppsrc 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vptr0 ptr0src 0 pulse({vdd} 0 5n 50p 50p 19.95n 25n)
vptr1 ptr1src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 25n)
vptr2 ptr2src 0 pulse(0 {vdd} 10n 50p 50p 4.95n 25n)
vptr3 ptr3src 0 pulse(0 {vdd} 15n 50p 50p 4.95n 25n)
vptr4 ptr4src 0 pulse(0 {vdd} 20n 50p 50p 4.95n 25n)
rclk clksrc clk 1k
rpp ppsrc pp 1k
rptr0 ptr0src ptr0 1k
rptr1 ptr1src ptr1 1k
rptr2 ptr2src ptr2 1k
rptr3 ptr3src ptr3 1k
rptr4 ptr4src ptr4 1k

* logic outputs: CAL rises in the period before the first strobe at 300 ns, SEL moves to OTA B after the eighth
vcal srccal 0 pwl(0 0 297.6n 0 297.65n {vdd})
vsel srcsel 0 pwl(0 0 337.6n 0 337.65n {vdd})
rcal srccal cal 1k
rsel srcsel sel 1k

* phase generator, the source of STROBE
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4 ampa rsta ampb rstb lclk ppl strobe vdd 0 phasegen

* inputs 0.5 mV apart on VOCM, sign alternating every strobe, through 1 kOhm into the ADC sampling capacitor
* OTA B's inputs carry the opposite sign, so a leaking mux flips the decision.
.param vhalf=0.25m
vap srcap vocm pulse({-vhalf} {vhalf} 298.5n 50p 50p 4.95n 10n)
van srcan vocm pulse({vhalf} {-vhalf} 298.5n 50p 50p 4.95n 10n)
vbp srcbp vocm pulse({vhalf} {-vhalf} 298.5n 50p 50p 4.95n 10n)
vbn srcbn vocm pulse({-vhalf} {vhalf} 298.5n 50p 50p 4.95n 10n)
rap srcap inap 1k
ran srcan inan 1k
rbp srcbp inbp 1k
rbn srcbn inbn 1k
cap inap 0 200f
can inan 0 200f
cbp inbp 0 200f
cbn inbn 0 200f

* die temperature for the noise estimate
btemp kelvin 0 v=temper+273.15

* comparator, loaded by a minimum inverter as the logic's input behind COMP
xdut inap inan inbp inbn sel cal strobe comp vddcmp 0 comparator
xloadp compb comp vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadn compb comp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* transient to the last decision
.tran 50p 380n 0 0.5n uic

.control
save strobe comp inap inan srcap srcan vdd vocm biasok kelvin vcomparator#branch xdut.latchn @n.xdut.xminp.nsg13_lv_pmos[gm] @n.xdut.xminn.nsg13_lv_pmos[gm]
run

* threshold from the supply
let supply = vecmax(v(vdd))
let half = supply / 2
let failed = 0

* bias settled before the first strobe
let biasok_at = -1
meas tran biasok_at when v(biasok)=half rise=1
if biasok_at < 0 | biasok_at > 280n
  echo "comparator: BIASOK did not rise before the strobes"
  let failed = failed + 1
end

* check every decision and time every toggle of COMP
let wrong = 0
let slowest = 0
let index = 1
repeat 16
  let edge = 300n + (index - 1) * 5n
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

* comparator supply current over the eight strobes with OTA A selected
let current = 0
meas tran current avg i(vcomparator) from=300n to=340n

* kickback at the input pins
let cm_kick = 0
let diff_kick = 0
let cmkick = abs(v(inap) + v(inan) - v(srcap) - v(srcan)) / 2
let diffkick = abs(v(inap) - v(inan) - v(srcap) + v(srcan))
meas tran cm_kick max cmkick from=300n to=380n
meas tran diff_kick max diffkick from=300n to=380n

* estimate the input-referred noise from the pair's gm integrated over the second strobe
* The window runs from STROBE to the winning latch node at a tenth of VDD. The noise
* factor 1.5 is the largest white-noise value (1 GHz) of .noise runs of one input device
* at its integration bias at the three corners, rounded up.
let die_kelvin = -1
let start = -1
let stop = -1
let gm_area = -1
let gm_pair = (@n.xdut.xminp.nsg13_lv_pmos[gm] + @n.xdut.xminn.nsg13_lv_pmos[gm]) / 2
let tenth = supply / 10
meas tran die_kelvin find v(kelvin) at=300n
meas tran start when v(strobe)=half rise=1 from=304n to=306n
meas tran stop when v(xdut.latchn)=tenth rise=1 from=start to=308n
meas tran gm_area integ gm_pair from=start to=stop
if die_kelvin < 0 | start < 0 | stop < 0 | gm_area le 0
  let failed = failed + 1
end

* kickback while the pair integrates, before the latch takes over
let early_kick = 0
meas tran early_kick max diffkick from=start to=stop

if failed > 0 | current = 0 | cm_kick = 0 | diff_kick = 0 | early_kick = 0
  echo "comparator: a measurement failed, no figures printed"
else
  let decision_ns = slowest / 1n
  let current_ua = current / 1u
  let cm_kick_mv = cm_kick / 1m
  let diff_kick_uv = diff_kick / 1u
  let early_kick_uv = early_kick / 1u
  let noise_uv = sqrt(4 * 1.380649e-23 * die_kelvin * 1.5 / gm_area) / 1u
  let integration_ns = (stop - start) / 1n
  let input_cm = -1
  meas tran input_cm find v(vocm) at=299n
  echo "comparator: inputs on VOCM at $&input_cm V"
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
