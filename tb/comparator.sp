comparator: decisions on the summers' outputs, hold timing, tracking, kickback and noise estimate
.include harness.inc
.include ../spice/summer.sp

* comparator supply, measured on its own
vcomparator vdd vddcmp 0
vload vddload 0 {vdd}

* enable released at 12.3 ns, asynchronous to the clock
ven ensrc 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ensrc en 1k

* logic outputs
* CAL rises ten periods before the first checked strobe, so the held copy has tracked before it counts.
* SEL moves to OTA B just after a clock edge in B's reset, as the logic moves it.
vcal calsrc 0 pwl(0 0 152.6n 0 152.65n {vdd})
vsel selsrc 0 pwl(0 0 250.3n 0 250.35n {vdd})
rcal calsrc cal 1k
rsel selsrc sel 1k

* trims at mid-code 32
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

* bias and references
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd vss bias

* phases and strobe, with the line wiring of the phase generator's testbench
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vdd vss phasegen
xwampa ampa vss cparasitic c=30f
xwrsta rsta vss cparasitic c=30f
xwampb ampb vss cparasitic c=30f
xwrstb rstb vss cparasitic c=30f
xwlclk lclk vss cparasitic c=5f
xwppl ppl vss cparasitic c=5f
xwstrobe strobe vss cparasitic c=20f

* both summers on one bus
xsuma sump sumn ampa rsta trima5 trima4 trima3 trima2 trima1 trima0 vcmi vocm vtrh vtrl pbias nbias outap outan vdd vss summer
xsumb sump sumn ampb rstb trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vcmi vocm vtrh vtrl pbias nbias outbp outbn vdd vss summer

* read units in place of the delay line
* Four units of 15 Cu a side are read in each amplify period with their input plates shorted across the
* pair, so they load the bus as 30 Cu between its lines. Each OTA reads its own group, cleared to VCMI in
* that OTA's reset, so every period starts from fresh units as on the delay line. A group switches on the
* other OTA's reset line, the twin of its own amplify line, so the amplify lines carry only the summers.
xunitsa unitap unitan cap_cmim w=1.8u l=1.8u m=30
xreadap unitap rstb sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xreadan unitan rstb sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xclearap unitap rsta vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclearan unitan rsta vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xunitsb unitbp unitbn cap_cmim w=1.8u l=1.8u m=30
xreadbp unitbp rsta sump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xreadbn unitbn rsta sumn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xclearbp unitbp rstb vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclearbn unitbn rstb vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* bus wiring and the idle read switches
xwsump sump vss cparasitic c=65f
xwsumn sumn vss cparasitic c=65f

* input charge, one Cu a side on each group
* A step of 15 mV a side gives about 0.5 mV at the output (Cf is 30 Cu), and the source returns while
* the group is cleared. A's checked periods get +big, -small, +small, -small, +small and B's -big,
* +small, -small, +small, -small, and the other OTA's next period takes the opposite sign, so a path
* that leaks it into the held copy pushes the decision the wrong way.
.param small=0.5m big=40m base=0.6
vsiga siga 0 pwl(0 0
+ 200.8n 0 200.9n {big} 205.8n {big} 205.9n 0
+ 210.8n 0 210.9n {-small} 215.8n {-small} 215.9n 0
+ 220.8n 0 220.9n {small} 225.8n {small} 225.9n 0
+ 230.8n 0 230.9n {-small} 235.8n {-small} 235.9n 0
+ 240.8n 0 240.9n {small} 245.8n {small} 245.9n 0
+ 260.8n 0 260.9n {big} 265.8n {big} 265.9n 0
+ 270.8n 0 270.9n {-small} 275.8n {-small} 275.9n 0
+ 280.8n 0 280.9n {small} 285.8n {small} 285.9n 0
+ 290.8n 0 290.9n {-small} 295.8n {-small} 295.9n 0
+ 300.8n 0 300.9n {small} 305.8n {small} 305.9n 0)
vsigb sigb 0 pwl(0 0
+ 205.8n 0 205.9n {-big} 210.8n {-big} 210.9n 0
+ 215.8n 0 215.9n {small} 220.8n {small} 220.9n 0
+ 225.8n 0 225.9n {-small} 230.8n {-small} 230.9n 0
+ 235.8n 0 235.9n {small} 240.8n {small} 240.9n 0
+ 245.8n 0 245.9n {-small} 250.8n {-small} 250.9n 0
+ 255.8n 0 255.9n {-big} 260.8n {-big} 260.9n 0
+ 265.8n 0 265.9n {small} 270.8n {small} 270.9n 0
+ 275.8n 0 275.9n {-small} 280.8n {-small} 280.9n 0
+ 285.8n 0 285.9n {small} 290.8n {small} 290.9n 0
+ 295.8n 0 295.9n {-small} 300.8n {-small} 300.9n 0)

* The trim leaves half an LSB at mid-code, one 2.47 fF unit between the trim levels against Cf. Every
* amplify period from the first checked one on takes it off, so the small steps straddle the threshold.
vwina wina 0 pulse(0 1 200.8n 0.1n 0.1n 4.9n 10n)
vwinb winb 0 pulse(0 1 205.8n 0.1n 0.1n 4.9n 10n)
.param half_lsb={2.47f/154f}
binjap injaps 0 v={base} - 15*(v(siga) - v(wina)*{half_lsb}*(v(vtrh) - v(vtrl)))
binjan injans 0 v={base} + 15*(v(siga) - v(wina)*{half_lsb}*(v(vtrh) - v(vtrl)))
binjbp injbps 0 v={base} - 15*(v(sigb) - v(winb)*{half_lsb}*(v(vtrh) - v(vtrl)))
binjbn injbns 0 v={base} + 15*(v(sigb) - v(winb)*{half_lsb}*(v(vtrh) - v(vtrl)))
rinjap injaps injap 1k
rinjan injans injan 1k
rinjbp injbps injbp 1k
rinjbn injbns injbn 1k
xinjap injap unitap cap_cmim w=1.8u l=1.8u m=1
xinjan injan unitan cap_cmim w=1.8u l=1.8u m=1
xinjbp injbp unitbp cap_cmim w=1.8u l=1.8u m=1
xinjbn injbn unitbn cap_cmim w=1.8u l=1.8u m=1

* die temperature for the noise estimate
btemp kelvin 0 v=temper+273.15

* comparator on both summers, loaded by a minimum inverter as the logic's input behind COMP
xdut outap outan outbp outbn sel cal strobe comp vddcmp vss comparator
xloadp compb comp vddload vddload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xloadn compb comp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.tran 50p 302.5n 0 0.5n uic

.control
save vdd strobe comp ampa ampb outap outan outbp outbn biasok kelvin vcomparator#branch
+ xdut.inp xdut.inn xdut.ena xdut.enb xdut.latchn xdut.setpb xdut.setnb
+ @n.xdut.xminp.nsg13_lv_pmos[gm] @n.xdut.xminn.nsg13_lv_pmos[gm]
+ @n.xdut.xminp.nsg13_lv_pmos[cgg] @n.xdut.xminp.nsg13_lv_pmos[cgsol] @n.xdut.xminp.nsg13_lv_pmos[cgdol]
+ @n.xdut.xminn.nsg13_lv_pmos[cgg] @n.xdut.xminn.nsg13_lv_pmos[cgsol] @n.xdut.xminn.nsg13_lv_pmos[cgdol]
run

* levels from the supply
let supply = vecmax(v(vdd))
let half = supply / 2
let tenth = supply / 10
let failed = 0

* bias settled before CAL
let biasok_at = -1
meas tran biasok_at when v(biasok)=half rise=1
if biasok_at < 0 | biasok_at > 150n
  echo "comparator: BIASOK did not rise before CAL"
  let failed = failed + 1
end

* outputs and held copy
let out_a = v(outap) - v(outan)
let out_b = v(outbp) - v(outbn)
let held = v(xdut.inp) - v(xdut.inn)
let held_cm = (v(xdut.inp) + v(xdut.inn)) / 2
let set_low = (v(xdut.setpb) + v(xdut.setnb) - abs(v(xdut.setpb) - v(xdut.setnb))) / 2

* checked strobes, each ending the selected OTA's amplify period, the first of each OTA on the big step
compose ends values 205n 215n 225n 235n 245n 260n 270n 280n 290n 300n
let wrong = 0
let checked = 0
let toggles = 0
let positive_a = 0
let positive_b = 0
let slowest_set = 0
let slowest_latch = 0
let slowest_toggle = 0
let hold_after_max = -1
let hold_before_min = 1
let track_pct_max = 0
let track_offset_max = 0
let drift_pct_max = 0
let loss_pct_max = 0
let kick_cm_max = 0
let kick_diff_max = 0
let kick_integration_max = 0
let index = 0
repeat 10
  let edge = ends[index]
  let decided_at = edge + 2.4n
  let window = edge + 1n
  let on_b = (index ge 5)
  let big = (index eq 0) | (index eq 5)

  * find the strobe, the hold, amplify's end and the start of tracking
  let t_strobe = -1
  let t_hold = -1
  let t_amp = -1
  let t_track = -1
  meas tran t_strobe when v(strobe)=half rise=1 from=edge to=window
  if on_b
    meas tran t_hold when v(xdut.enb)=half fall=1 from=edge to=window
    meas tran t_track when v(xdut.enb)=half rise=1 from=edge-2.6n to=edge-0.8n
    meas tran t_amp when v(ampb)=half fall=1 from=edge to=window
  else
    meas tran t_hold when v(xdut.ena)=half fall=1 from=edge to=window
    meas tran t_track when v(xdut.ena)=half rise=1 from=edge-2.6n to=edge-0.8n
    meas tran t_amp when v(ampa)=half fall=1 from=edge to=window
  end
  if t_strobe < 0 | t_hold < 0 | t_amp < 0 | t_track < 0
    echo "comparator: no strobe, hold or amplify edge after $&edge"
    let failed = failed + 1
  else
    let hold_after_max = max(hold_after_max, t_hold - t_strobe)
    let hold_before_min = min(hold_before_min, t_amp - t_hold)

    * judge the decision against the output at the strobe
    let out_strobe = 0
    let out_hold = 0
    let out_amp = 0
    let held_strobe = 0
    let held_hold = 0
    let held_start = 0
    let cm_hold = 0
    if on_b
      meas tran out_strobe find out_b at=t_strobe
      meas tran out_hold find out_b at=t_hold
      meas tran out_amp find out_b at=t_amp
    else
      meas tran out_strobe find out_a at=t_strobe
      meas tran out_hold find out_a at=t_hold
      meas tran out_amp find out_a at=t_amp
    end
    meas tran held_strobe find held at=t_strobe
    meas tran held_hold find held at=t_hold
    meas tran held_start find held at=t_track
    meas tran cm_hold find held_cm at=t_hold
    let level = -10
    meas tran level find v(comp) at=decided_at
    if level lt -5
      let failed = failed + 1
    end
    let decided = (level gt half)
    let expected = (out_strobe gt 0)
    if decided ne expected
      let wrong = wrong + 1
    end
    let checked = checked + 1
    if big eq 0
      let track_offset_max = max(track_offset_max, abs(held_strobe - out_strobe))
      if on_b
        let positive_b = positive_b + expected
      else
        let positive_a = positive_a + expected
      end
    end

    * tracking error against the step that the copy made in its window, and amplify's share
    * The step is the output's value, because the copy starts from the equalized pair.
    if big
      let step = abs(out_strobe - held_start)
      if step < 10m
        echo "comparator: the big step was only $&step V"
        let failed = failed + 1
      else
        let track_pct_max = max(track_pct_max, 100 * abs(held_strobe - out_strobe) / step)
        let drift_pct_max = max(drift_pct_max, 100 * abs(out_hold - out_amp) / abs(out_amp))
      end
    end

    * time the decision to the latch's set node, and to COMP where it toggles
    let t_set = -1
    let t_latch = -1
    meas tran t_set when set_low=half fall=1 from=t_strobe to=decided_at
    meas tran t_latch when v(xdut.latchn)=tenth rise=1 from=t_strobe to=decided_at
    if t_set < 0 | t_latch < 0
      echo "comparator: the latch did not resolve after $&edge"
      let failed = failed + 1
    else
      let slowest_set = max(slowest_set, t_set - t_strobe)
      let t_comp = -1
      let before = -10
      meas tran before find v(comp) at=t_strobe
      if (before gt half) ne decided
        meas tran t_comp when v(comp)=half cross=1 from=t_strobe to=decided_at
        if t_comp < 0
          let failed = failed + 1
        else
          let toggles = toggles + 1
          let slowest_toggle = max(slowest_toggle, t_comp - t_strobe)
          let slowest_latch = max(slowest_latch, t_comp - t_set)
        end
      end

      * disturbance of the held copy while the pair integrates and up to the decision
      let held_latch = 0
      meas tran held_latch find held at=t_latch
      let loss_pct_max = max(loss_pct_max, 100 * abs(held_latch - held_hold) / abs(held_hold))
      if big eq 0
        let kick_integration = 0
        let kick_diff = 0
        let kick_cm = 0
        let drift = abs(held - held_hold)
        let cm_drift = abs(held_cm - cm_hold)
        meas tran kick_integration max drift from=t_hold to=t_latch
        meas tran kick_diff max drift from=t_hold to=decided_at
        meas tran kick_cm max cm_drift from=t_hold to=decided_at
        let kick_integration_max = max(kick_integration_max, kick_integration)
        let kick_diff_max = max(kick_diff_max, kick_diff)
        let kick_cm_max = max(kick_cm_max, kick_cm)
      end
    end
    echo "comparator: strobe at $&t_strobe, output $&out_strobe, held $&held_strobe, COMP $&decided"
  end
  let index = index + 1
end
if toggles < 2
  echo "comparator: COMP toggled on only $&toggles checked strobes"
  let failed = failed + 1
end
if positive_a < 1 | positive_a > 3 | positive_b < 1 | positive_b > 3
  echo "comparator: the small steps do not straddle the threshold ($&positive_a and $&positive_b of 4 positive)"
  let failed = failed + 1
end

* comparator supply current over the strobes with OTA A selected
let current = 0
meas tran current avg i(vcomparator) from=200n to=240n

* noise estimate on the second checked strobe
* The pair's share is its gm integrated from STROBE to the latch node at a tenth of VDD, with the
* noise factor 1.5, the largest white-noise value (1 GHz) of .noise runs of one input device at its
* integration bias at the three corners, rounded up. The held pair adds kT/C on each side, counting
* the hold, neutralization and common-mode capacitors and the pair's gate at the hold, but no
* junction or wire, so the estimate errs high.
let die_kelvin = -1
let start = -1
let stop = -1
let hold_at = -1
let gm_area = -1
let gm_pair = (@n.xdut.xminp.nsg13_lv_pmos[gm] + @n.xdut.xminn.nsg13_lv_pmos[gm]) / 2
let gate_p = @n.xdut.xminp.nsg13_lv_pmos[cgg] + @n.xdut.xminp.nsg13_lv_pmos[cgsol] + @n.xdut.xminp.nsg13_lv_pmos[cgdol]
let gate_n = @n.xdut.xminn.nsg13_lv_pmos[cgg] + @n.xdut.xminn.nsg13_lv_pmos[cgsol] + @n.xdut.xminn.nsg13_lv_pmos[cgdol]
let cgate_p = -1
let cgate_n = -1
meas tran die_kelvin find v(kelvin) at=200n
meas tran start when v(strobe)=half rise=1 from=215n to=216n
meas tran hold_at when v(xdut.ena)=half fall=1 from=215n to=216n
meas tran stop when v(xdut.latchn)=tenth rise=1 from=start to=217.5n
meas tran gm_area integ gm_pair from=start to=stop
meas tran cgate_p find gate_p at=hold_at
meas tran cgate_n find gate_n at=hold_at
let chold_p = @c.xdut.xcholdp.c1[capacitance] + @c.xdut.xccmp.c1[capacitance] + @c.xdut.xcneutn.c1[capacitance] + cgate_p
let chold_n = @c.xdut.xcholdn.c1[capacitance] + @c.xdut.xccmn.c1[capacitance] + @c.xdut.xcneutp.c1[capacitance] + cgate_n
if die_kelvin < 0 | start < 0 | stop < 0 | hold_at < 0 | gm_area le 0 | cgate_p le 0 | cgate_n le 0
  let failed = failed + 1
end

if failed > 0 | current = 0 | kick_cm_max = 0 | kick_diff_max = 0 | kick_integration_max = 0 | checked ne 10
  echo "comparator: a measurement failed, no figures printed"
else
  let boltzmann = 1.380649e-23
  let pair_uv = sqrt(4 * boltzmann * die_kelvin * 1.5 / gm_area) / 1u
  let hold_uv = sqrt(boltzmann * die_kelvin * (1 / chold_p + 1 / chold_n)) / 1u
  let noise_uv = sqrt(pair_uv^2 + hold_uv^2)
  let hold_ff = (chold_p + chold_n) / 2 / 1f
  let decision_ns = max(slowest_toggle, slowest_set + slowest_latch) / 1n
  let current_ua = current / 1u
  let kick_cm_mv = kick_cm_max / 1m
  let kick_diff_uv = kick_diff_max / 1u
  let kick_integration_uv = kick_integration_max / 1u
  let integration_ns = (stop - start) / 1n
  let hold_after_strobe_ps = hold_after_max / 1p
  let hold_before_amp_ps = hold_before_min / 1p
  let track_offset_uv = track_offset_max / 1u
  echo "wrong_decisions = $&wrong"
  echo "decision_ns = $&decision_ns"
  echo "current_ua = $&current_ua"
  echo "kick_cm_mv = $&kick_cm_mv"
  echo "kick_diff_uv = $&kick_diff_uv"
  echo "kick_integration_uv = $&kick_integration_uv"
  echo "integration_loss_pct = $&loss_pct_max"
  echo "integration_ns = $&integration_ns"
  echo "noise_pair_uv = $&pair_uv"
  echo "noise_hold_uv = $&hold_uv"
  echo "noise_uv = $&noise_uv"
  echo "hold_ff = $&hold_ff"
  echo "hold_after_strobe_ps = $&hold_after_strobe_ps"
  echo "hold_before_amp_ps = $&hold_before_amp_ps"
  echo "amp_drift_pct = $&drift_pct_max"
  echo "track_error_pct = $&track_pct_max"
  echo "track_offset_uv = $&track_offset_uv"
end
.endc

.end
