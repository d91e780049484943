model pair: one impulse pair of the whole equalizer for the agreement with the model

* link sources and ADC loads
.include harness.inc

* enable after 20 ns, no calibration, trims at mid-code
.include nocal.inc

* codes and one impulse pair, written by the model bench
.include pair_stim.inc

* equalizer
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core
.include spice/core.sp

* transient, held ADC samples written for the weights
.tran 50p {tstop} 0 0.5n uic
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12
.save v(adcap) v(adcan) v(adcbp) v(adcbn)
.control
run
linearize v(adcap) v(adcan) v(adcbp) v(adcbn)
set wr_singlescale
set wr_vecnames
wrdata pair.dat v(adcap) v(adcan) v(adcbp) v(adcbn)
.endc
