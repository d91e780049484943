phasegen: phase timing from the strobe, edge order and power-down current, loaded by the delay line and the comparator

* supplies, ramped in the first nanosecond so the run starts from rest
vdd vdd 0 pwl(0 0 1n {vdd})
vpg vdd vddpg 0
vbit bit 0 0.35
vtop topsrc 0 0.2

* clock, ping-pong and pointer from the bench, 50 ps edges through 1 kOhm
* EN falls at 40 ns with the clock still running.
vclk clksrc 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
vpp ppsrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vptr0 ptr0src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 25n)
vptr1 ptr1src 0 pulse(0 {vdd} 7n 50p 50p 4.95n 25n)
vptr2 ptr2src 0 pulse(0 {vdd} 12n 50p 50p 4.95n 25n)
vptr3 ptr3src 0 pulse(0 {vdd} 17n 50p 50p 4.95n 25n)
vptr4 ptr4src 0 pulse(0 {vdd} 22n 50p 50p 4.95n 25n)
ven ensrc 0 pwl(0 0 1n {vdd} 40n {vdd} 40.1n 0)
vcal calsrc 0 pwl(0 0 1n {vdd})
rclk clksrc clk 1k
rpp ppsrc pp 1k
rptr0 ptr0src ptr0 1k
rptr1 ptr1src ptr1 1k
rptr2 ptr2src ptr2 1k
rptr3 ptr3src ptr3 1k
rptr4 ptr4src ptr4 1k
ren ensrc en 1k
rcal calsrc cal 1k

* device under test
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4 ampa rsta ampb rstb lclk ppl strobe vddpg 0 phasegen

* delay line on the PTR lines: five slots wired as in the core, every plate switch on static levels
xslot0
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ acq0 acqb0 top0 rd1 rd2 rd3 rd4 topsrc topsrc topsrc vdd 0 slot
xslot1
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ acq1 acqb1 top1 rd2 rd3 rd4 rd0 topsrc topsrc topsrc vdd 0 slot
xslot2
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ acq2 acqb2 top2 rd3 rd4 rd0 rd1 topsrc topsrc topsrc vdd 0 slot
xslot3
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ acq3 acqb3 top3 rd4 rd0 rd1 rd2 topsrc topsrc topsrc vdd 0 slot
xslot4
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit
+ acq4 acqb4 top4 rd0 rd1 rd2 rd3 topsrc topsrc topsrc vdd 0 slot
.include ../spice/slot.sp

* line wiring across the slots
xwacq0 acq0 0 cparasitic c=40f
xwacq1 acq1 0 cparasitic c=40f
xwacq2 acq2 0 cparasitic c=40f
xwacq3 acq3 0 cparasitic c=40f
xwacq4 acq4 0 cparasitic c=40f
xwacqb0 acqb0 0 cparasitic c=40f
xwacqb1 acqb1 0 cparasitic c=40f
xwacqb2 acqb2 0 cparasitic c=40f
xwacqb3 acqb3 0 cparasitic c=40f
xwacqb4 acqb4 0 cparasitic c=40f
xwtop0 top0 0 cparasitic c=20f
xwtop1 top1 0 cparasitic c=20f
xwtop2 top2 0 cparasitic c=20f
xwtop3 top3 0 cparasitic c=20f
xwtop4 top4 0 cparasitic c=20f
xwrd0 rd0 0 cparasitic c=40f
xwrd1 rd1 0 cparasitic c=40f
xwrd2 rd2 0 cparasitic c=40f
xwrd3 rd3 0 cparasitic c=40f
xwrd4 rd4 0 cparasitic c=40f

* OTA phase switches, logic inputs and the comparator clock
.subckt phaseload ph topsrc
xn topsrc ph topsrc 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xw ph 0 cparasitic c=30f
.ends
xla ampa topsrc phaseload
xlb rsta topsrc phaseload
xlc ampb topsrc phaseload
xld rstb topsrc phaseload
xwl lclk 0 cparasitic c=5f
xwp ppl 0 cparasitic c=5f
xws strobe 0 cparasitic c=20f

* comparator on STROBE, its inputs 1 mV apart
vcmp cmp 0 0.45
vcmn cmn 0 0.449
vcmpsupply vddcmp 0 pwl(0 0 1n {vdd})
xcmp cmp cmn cmp cmn 0 cal strobe comp vddcmp 0 comparator

.tran 50p 70n 0 0.5n uic

.control
run
let half = 0.5*vecmax(v(ptr0))
let failed = 0
let fall_min = 1
let fall_max = 0
let lead_min = 1
let lead_max = 0
let gap_min = 1
let gap_max = 0
let skew_max = 0
let hold_max = 0
let amp_hold_min = 1
let rd_hold_min = 1
let first_hold_min = 1
let output_adc_min = 1
let output_hold_min = 1
let amp_rise_max = 0

* edges 1 to 5 end slot n-1 and start slot n, timed from the strobe that ends the period
foreach n 1 2 3 4 5
  let tclk = -1
  let te = -1
  let edge = $n + 1
  set edge = "$&edge"
  meas tran tclk when v(clk)=half rise=$edge
  meas tran te when v(strobe)=half rise=1 from=tclk to=tclk+1n
  let tsource = -1
  let th = -1
  meas tran tsource when v(clksrc)=half rise=$edge
  meas tran th when v(xcmp.ena)=half fall=1 from=te to=te+1n
  let ko = ($n - 1) % 5
  let kn = $n % 5
  set ko = "$&ko"
  set kn = "$&kn"
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let r5 = -1
  meas tran t1 when v(top$ko)=half fall=1 from=te-1n to=te+2n
  meas tran t2 when v(acq$ko)=half fall=1 from=te-1n to=te+2n
  meas tran t3 when v(acqb$ko)=half rise=1 from=te-1n to=te+2n
  meas tran t4 when v(rd$ko)=half fall=1 from=te-1n to=te+2n
  meas tran r1 when v(top$kn)=half rise=1 from=te-1n to=te+2n
  meas tran r2 when v(acq$kn)=half rise=1 from=te-1n to=te+2n
  meas tran r3 when v(acqb$kn)=half fall=1 from=te-1n to=te+2n
  meas tran r4 when v(rd$kn)=half rise=1 from=te-1n to=te+2n
  if $n % 2 = 0
    meas tran t5 when v(ampb)=half fall=1 from=te-1n to=te+2n
    meas tran r5 when v(ampa)=half rise=1 from=te-1n to=te+2n
  else
    meas tran t5 when v(ampa)=half fall=1 from=te-1n to=te+2n
    meas tran r5 when v(ampb)=half rise=1 from=te-1n to=te+2n
  end
  let early = te - 1n
  if te < 0 or tsource < 0 or th < te or t1 < early or t2 < early or t3 < early or t4 < early or t5 < early or r1 < early or r2 < early or r3 < early or r4 < early or r5 < early
    let failed = 1
  end
  let last_fall = max(max(t2, t4), t5)
  let first_fall = min(min(t1, t2), min(t4, t5))
  let first_rise = min(min(min(r1, r2), r4), r5)
  let fall_min = min(fall_min, first_fall - te)
  let fall_max = max(fall_max, last_fall - te)
  let lead_min = min(lead_min, t2 - t1)
  let lead_max = max(lead_max, t2 - t1)
  let gap_min = min(gap_min, first_rise - last_fall)
  let gap_max = max(gap_max, first_rise - last_fall)
  let skew_max = max(skew_max, max(abs(t3 - t2), abs(r3 - r2)))

  * ending phases against the comparator's hold and the ADC's hold, 50 ps after CLK's rise at its source
  let output_fall = min(t4, t5)
  let hold_max = max(hold_max, th - te)
  let amp_hold_min = min(amp_hold_min, t5 - th)
  let rd_hold_min = min(rd_hold_min, t4 - th)
  let first_hold_min = min(first_hold_min, first_fall - th)
  let output_adc_min = min(output_adc_min, output_fall - tsource - 50p)
  let output_hold_min = min(output_hold_min, output_fall - th)

  * starting OTA's AMP rise after CLK's rise at the pin: the ADC's switch closes no earlier
  let amp_rise_max = max(amp_rise_max, r5 - tclk)
end

* strobe delay and supply current, running and in power-down
let tc = -1
let ts = -1
meas tran tc when v(clk)=half rise=2
meas tran ts when v(strobe)=half rise=1 from=tc to=tc+1n
let irun = -1
let ioff = -1
meas tran irun avg i(vpg) from=7n to=32n
meas tran ioff avg i(vpg) from=45n to=70n
if tc < 0 or ts < tc or irun < 0
  let failed = 1
end

if failed = 0
  let fall_min_ps = 1e12*fall_min
  let fall_max_ps = 1e12*fall_max
  let top_lead_min_ps = 1e12*lead_min
  let top_lead_max_ps = 1e12*lead_max
  let gap_min_ps = 1e12*gap_min
  let gap_max_ps = 1e12*gap_max
  let acqb_skew_ps = 1e12*skew_max
  let strobe_ps = 1e12*(ts - tc)
  let run_ua = 1e6*irun
  let off_ua = 1e6*ioff
  echo "fall_min_ps = $&fall_min_ps"
  echo "fall_max_ps = $&fall_max_ps"
  echo "top_lead_min_ps = $&top_lead_min_ps"
  echo "top_lead_max_ps = $&top_lead_max_ps"
  echo "gap_min_ps = $&gap_min_ps"
  echo "gap_max_ps = $&gap_max_ps"
  echo "acqb_skew_ps = $&acqb_skew_ps"
  let hold_ps = 1e12*hold_max
  let amp_after_hold_ps = 1e12*amp_hold_min
  let rd_after_hold_ps = 1e12*rd_hold_min
  let fall_after_hold_ps = 1e12*first_hold_min
  let output_after_adc_ps = 1e12*output_adc_min
  let output_after_hold_ps = 1e12*output_hold_min
  echo "hold_ps = $&hold_ps"
  echo "amp_after_hold_ps = $&amp_after_hold_ps"
  echo "rd_after_hold_ps = $&rd_after_hold_ps"
  echo "fall_after_hold_ps = $&fall_after_hold_ps"
  echo "output_after_adc_ps = $&output_after_adc_ps"
  echo "output_after_hold_ps = $&output_after_hold_ps"
  let amp_rise_ps = 1e12*amp_rise_max
  echo "amp_rise_ps = $&amp_rise_ps"
  echo "strobe_ps = $&strobe_ps"
  echo "run_ua = $&run_ua"
  echo "off_ua = $&off_ua"
else
  echo "phasegen: a measure failed, no figure printed"
end
.endc
.end
