taps: the corner code set from impulse pairs, and the supply power

* link sources and ADC loads
.include harness.inc

* enable after 20 ns, no calibration, trims at mid-code
.include nocal.inc

* codes and impulses
.include taps_stim.inc

* equalizer
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core
.include ../spice/core.sp

* calibration logic in operation
* No logic runs here, since sources hold the trims, so a current source draws the routed logic's typ
* operating power from spice/logic_supply.sp. The power row is judged at tt alone.
.include ../spice/logic_supply.sp
xlogic vdd vss logic_operation

* transient, held ADC samples written for the weight extraction
.tran 50p {tstop} 0 0.5n uic
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12
.save v(adcap) v(adcan) v(adcbp) v(adcbn) v(vdd) i(vdd)
.control
run
let supply_w = -v(vdd)*i(vdd)
meas tran power_w avg supply_w from=250n to=750n
let power_mw = power_w*1000
print power_mw
linearize v(adcap) v(adcan) v(adcbp) v(adcbn)
set wr_singlescale
set wr_vecnames
wrdata taps.dat v(adcap) v(adcan) v(adcbp) v(adcbn)
.endc
