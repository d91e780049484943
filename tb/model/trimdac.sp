model trimdac: charge of both trim arrays at the end codes, on the trim levels of the bias cell

* supply ramp and enable
vdd vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0
ven ens 0 pwl(0 0 20n 0 20.05n {vdd})
ren ens en 1k

* clock, ping-pong and pointer, 1 kOhm and 50 ps edges as the link drives them
vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clks clk 1k
vpp pps 0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)
rpp pps pp 1k
vptr0 ptr0s 0 pulse({vdd} 0 5n 50p 50p 19.95n 25n)
rptr0 ptr0s ptr0 1k
vptr1 ptr1s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 25n)
rptr1 ptr1s ptr1 1k
vptr2 ptr2s 0 pulse(0 {vdd} 10n 50p 50p 4.95n 25n)
rptr2 ptr2s ptr2 1k
vptr3 ptr3s 0 pulse(0 {vdd} 15n 50p 50p 4.95n 25n)
rptr3 ptr3s ptr3 1k
vptr4 ptr4s 0 pulse(0 {vdd} 20n 50p 50p 4.95n 25n)
rptr4 ptr4s ptr4 1k
vcal cals 0 0
rcal cals cal 1k

* bias cell and phase generator
xbias en nbias pbias biasok vcmi vcms vocm vtrh vtrl vdd vss bias
xpg clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en cal
+ acq0 acq1 acq2 acq3 acq4 acqb0 acqb1 acqb2 acqb3 acqb4
+ top0 top1 top2 top3 top4 rd0 rd1 rd2 rd3 rd4
+ ampa rsta ampb rstb lclk ppl strobe vdd vss phasegen

* trim array A at code 63 and B at code 0, 1 kOhm a line
vhigh highs 0 {vdd}
rta5 highs ta5 1k
rta4 highs ta4 1k
rta3 highs ta3 1k
rta2 highs ta2 1k
rta1 highs ta1 1k
rta0 highs ta0 1k
rtb5 vss tb5 1k
rtb4 vss tb4 1k
rtb3 vss tb3 1k
rtb2 vss tb2 1k
rtb1 vss tb1 1k
rtb0 vss tb0 1k
xtrima ta5 ta4 ta3 ta2 ta1 ta0 ampa vtrh vtrl trap tran vdd vss trimdac
xtrimb tb5 tb4 tb3 tb2 tb1 tb0 ampb vtrh vtrl trbp trbn vdd vss trimdac

* Each array's plates face the summing nodes, held here on VCMI through ammeters.
vqap trap vcmi 0
vqan tran vcmi 0
vqbp trbp vcmi 0
vqbn trbn vcmi 0

.tran 50p 260n 0 0.5n uic
.option reltol=1e-3
.save v(vdd) v(biasok) v(ampa) v(ampb) v(vtrh) v(vtrl) i(vqap) i(vqan) i(vqbp) i(vqbn)
.control
run
let half = vecmax(v(vdd))/2
let biasok_at = -1
meas tran biasok_at when v(biasok)=half rise=1
if biasok_at < 0 | biasok_at > 220n
  echo "model trimdac: BIASOK did not rise in time"
  quit 1
end

* charge that each array sends into its summing node as its amplify phase starts
let a_rise = -1
let b_rise = -1
meas tran a_rise when v(ampa)=half rise=1 from=235n
meas tran b_rise when v(ampb)=half rise=1 from=235n
if a_rise < 0 | b_rise < 0
  echo "model trimdac: no amplify phase after 235 ns"
  quit 1
end
let a_stop = a_rise + 4n
let b_stop = b_rise + 4n
let a_before = a_rise - 0.5n
let b_before = b_rise - 0.5n
meas tran qap integ i(vqap) from=a_before to=a_stop
meas tran qan integ i(vqan) from=a_before to=a_stop
meas tran qbp integ i(vqbp) from=b_before to=b_stop
meas tran qbn integ i(vqbn) from=b_before to=b_stop
meas tran high avg v(vtrh) from=a_before to=a_stop
meas tran low avg v(vtrl) from=a_before to=a_stop
let qa_fc = 1e15*(qap - qan)
let qb_fc = 1e15*(qbp - qbn)
echo "charge_a63_fc = $&qa_fc"
echo "charge_b0_fc = $&qb_fc"
echo "vtrh_v = $&high"
echo "vtrl_v = $&low"
.endc
