cosim_check: the co-simulated calibration logic between the bias cell, the phase generator and the comparator

* supply, ramped so that the bias starts from rest
vsupply vdd 0 pwl(0 0 10n {vdd})

* enable released at 12.3 ns, asynchronous to the clock
ven ensrc 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ensrc en 1k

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

* bias cell for BIASOK and VOCM, phase generator for LCLK, PPL and STROBE
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd 0 bias
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4 ampa rsta ampb rstb lclk ppl strobe vdd 0 phasegen

* summer outputs as offset plus trim, 4 mV a code, on VOCM through 1 kOhm into the ADC sampling capacitor
* The offsets lie half a code from a step, at 12.5 codes on A and -21.5 codes on B, so an ideal search ends at
* codes 19 and 53 and a comparator offset under 2 mV cannot move them.
.param lsb=4m offset_a={12.5*lsb} offset_b={-21.5*lsb} level={vdd/2}
berra erra 0 v={offset_a} + {lsb}*(32*(v(trima5) > {level}) + 16*(v(trima4) > {level}) + 8*(v(trima3) > {level}) + 4*(v(trima2) > {level}) + 2*(v(trima1) > {level}) + 1*(v(trima0) > {level}) - 32)
berrb errb 0 v={offset_b} + {lsb}*(32*(v(trimb5) > {level}) + 16*(v(trimb4) > {level}) + 8*(v(trimb3) > {level}) + 4*(v(trimb2) > {level}) + 2*(v(trimb1) > {level}) + 1*(v(trimb0) > {level}) - 32)
bap srcap 0 v=v(vocm) + v(erra)/2
ban srcan 0 v=v(vocm) - v(erra)/2
bbp srcbp 0 v=v(vocm) + v(errb)/2
bbn srcbn 0 v=v(vocm) - v(errb)/2
rap srcap inap 1k
ran srcan inan 1k
rbp srcbp inbp 1k
rbn srcbn inbn 1k
cap inap 0 200f
can inan 0 200f
cbp inbp 0 200f
cbn inbn 0 200f
xcmp inap inan inbp inbn sel cal strobe comp vdd 0 comparator

* calibration logic, bridged as in the top level
asense [lclk en biasok ppl comp] [lclk_d en_d biasok_d ppl_d comp_d] sense
adut [lclk_d en_d biasok_d ppl_d comp_d]
+ [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d] cal
adrive [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d]
+ [trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 cal sel done] drive
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal d_cosim simulation="$ROOT/build/cal_cosim.so" delay=150p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p

* transient to just past DONE
.tran 50p 1000n 0 0.5n uic
* Use the whole-circuit solver settings. The offsets lie half a code from a step, far beyond their error.
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12

.control
set num_threads=1
* Keep the default trtol of 7. ngspice drops it to 1 for any XSPICE device, and the bridges here have explicit edges.
set xtrtol=7
save vdd en biasok cal sel done trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0

* run past the supply ramp, then to 10 ns after DONE
stop when time > 100n
run
let supply = vecmax(v(vdd))
let half = supply / 2
delete all
stop when v(done) > $&half
resume
let tail = time[length(time)-1] + 10n
delete all
stop when time > $&tail
resume

* find the edges of the wake
let release_edge = -1
let cal_rise = -1
let sel_rise = -1
let cal_fall = -1
let done_rise = -1
meas tran release_edge when v(biasok)=half rise=1
meas tran cal_rise when v(cal)=half rise=1 from=release_edge
meas tran sel_rise when v(sel)=half rise=1 from=release_edge
meas tran cal_fall when v(cal)=half fall=1 from=cal_rise
meas tran done_rise when v(done)=half rise=1 from=release_edge

* read the final codes 1 ns before the record ends
* At the record's very last point, find(AT) can report the time as outside the record.
let end_time = time[length(time)-1] - 1n
let code_a = 0
let code_b = 0
let weight = 32
let ok = 1
foreach bit 5 4 3 2 1 0
  let level_a = -1
  let level_b = -1
  meas tran level_a find v(trima$bit) at=end_time
  meas tran level_b find v(trimb$bit) at=end_time
  if level_a < 0 | level_b < 0
    let ok = 0
  end
  let code_a = code_a + weight * (level_a gt half)
  let code_b = code_b + weight * (level_b gt half)
  let weight = weight / 2
end

* compare with the logic's own timing: CAL within 3 cycles of BIASOK, SEL 30.5 cycles after CAL (31.5 when
* the first decision waits for PP), CAL's fall 23.5 cycles after SEL, DONE 6 cycles after CAL falls and
* within 64 cycles of BIASOK, codes 19 and 53
* From CAL's rise the wait takes 11.5 cycles, and each search takes ten results two cycles apart, 18 cycles
* from the first to the last. SEL moves half a cycle after OTA A's last result, OTA B's first result comes
* 4.5 cycles later, after two skipped for the changeover, and CAL falls a cycle after its last.
if release_edge < 0 | cal_rise < 0 | sel_rise < 0 | cal_fall < 0 | done_rise < 0 | ok = 0
  echo "cosim_check: a measurement failed, no figures printed"
else
  let cal_rise_cycles = (cal_rise - release_edge) / 5n
  let sel_rise_cycles = (sel_rise - release_edge) / 5n
  let cal_fall_cycles = (cal_fall - release_edge) / 5n
  let done_cycles = (done_rise - release_edge) / 5n
  let refill_cycles = (done_rise - cal_fall) / 5n
  let search_a_cycles = sel_rise_cycles - cal_rise_cycles
  let search_b_cycles = cal_fall_cycles - sel_rise_cycles
  let failures = (cal_rise_cycles gt 3) + (search_a_cycles lt 30.45) + (search_a_cycles gt 31.55)
  let failures = failures + (abs(search_b_cycles - 23.5) gt 0.05)
  let failures = failures + (abs(refill_cycles - 6) gt 0.05) + (done_cycles gt 64) + (code_a ne 19) + (code_b ne 53)
  echo "search_a_cycles = $&search_a_cycles"
  echo "search_b_cycles = $&search_b_cycles"
  echo "cal_rise_cycles = $&cal_rise_cycles"
  echo "sel_rise_cycles = $&sel_rise_cycles"
  echo "cal_fall_cycles = $&cal_fall_cycles"
  echo "done_cycles = $&done_cycles"
  echo "refill_cycles = $&refill_cycles"
  echo "trima_code = $&code_a"
  echo "trimb_code = $&code_b"
  echo "failures = $&failures"
end
.endc

.end
