* cal_sar co-simulation check

* Supply
vsupply vdd 0 {vdd}

* Clock, ping-pong phase and enable
* PP changes on the LCLK rising edge, EN and BIASOK rise at times unrelated to the clock.
vlclk lclk 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vpp pp 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
ven en 0 pwl(0 0 12.3n 0 12.35n {vdd})
vbiasok biasok 0 pwl(0 0 40.7n 0 40.75n {vdd})

* Stand-in comparator output
vcomp comp 0 pulse(0 {vdd} 3.5n 50p 50p 13.95n 34n)

* Calibration logic
asense [lclk en biasok pp comp] [lclk_d en_d biasok_d pp_d comp_d] sense
adut [lclk_d en_d biasok_d pp_d comp_d]
+ [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d] cal
adrive [trima5_d trima4_d trima3_d trima2_d trima1_d trima0_d trimb5_d trimb4_d trimb3_d trimb2_d trimb1_d trimb0_d cal_d sel_d done_d]
+ [trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 cal sel done] drive

.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model cal d_cosim simulation="$ROOT/build/cal_cosim.so" delay=150p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p

.tran 20p 660n

.control
set num_threads=1
save lclk en biasok pp cal sel done trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd
run

* Find the edges of the wake
let cal_rise = -1
let cal_fall = -1
let sel_rise = -1
let done_rise = -1
let release_edge = -1
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran release_edge when v(biasok)=half rise=1
meas tran cal_rise when v(cal)=half rise=1
meas tran sel_rise when v(sel)=half rise=1
meas tran cal_fall when v(cal)=half fall=1
meas tran done_rise when v(done)=half rise=1

* Read the final codes
let code_a = 0
let code_b = 0
let weight = 32
let ok = 1
foreach bit 5 4 3 2 1 0
  let level_a = -1
  let level_b = -1
  meas tran level_a find v(trima$bit) at=650n
  meas tran level_b find v(trimb$bit) at=650n
  if level_a < 0 | level_b < 0
    let ok = 0
  end
  let code_a = code_a + weight * (level_a gt half)
  let code_b = code_b + weight * (level_b gt half)
  let weight = weight / 2
end

* Report cycles of 5 ns counted from BIASOK
if supply < 0 | release_edge < 0 | cal_rise < 0 | sel_rise < 0 | cal_fall < 0 | done_rise < 0 | ok = 0
  echo "cosim_check: a measurement failed, no figures printed"
else
  let cal_rise_cycles = (cal_rise - release_edge) / 5n
  let sel_rise_cycles = (sel_rise - release_edge) / 5n
  let cal_fall_cycles = (cal_fall - release_edge) / 5n
  let done_cycles = (done_rise - release_edge) / 5n
  let refill_cycles = (done_rise - cal_fall) / 5n
  echo "cal_rise_cycles = $&cal_rise_cycles"
  echo "sel_rise_cycles = $&sel_rise_cycles"
  echo "cal_fall_cycles = $&cal_fall_cycles"
  echo "done_cycles = $&done_cycles"
  echo "refill_cycles = $&refill_cycles"
  echo "trima_code = $&code_a"
  echo "trimb_code = $&code_b"
end
.endc

.end
