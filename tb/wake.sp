wake: enable to a calibrated and settled output, input pattern running through calibration

* link sources and ADC loads
.include harness.inc

* tap codes 15, -8, 4, -2, 1 kOhm a line
vcodeon codeons 0 {vdd}
vcodeoff codeoffs 0 0
rc0s codeoffs c0s 1k
rc0m3 codeons c0m3 1k
rc0m2 codeons c0m2 1k
rc0m1 codeons c0m1 1k
rc0m0 codeons c0m0 1k
rc1s codeons c1s 1k
rc1m3 codeons c1m3 1k
rc1m2 codeoffs c1m2 1k
rc1m1 codeoffs c1m1 1k
rc1m0 codeoffs c1m0 1k
rc2s codeoffs c2s 1k
rc2m3 codeoffs c2m3 1k
rc2m2 codeons c2m2 1k
rc2m1 codeoffs c2m1 1k
rc2m0 codeoffs c2m0 1k
rc3s codeons c3s 1k
rc3m3 codeoffs c3m3 1k
rc3m2 codeoffs c3m2 1k
rc3m1 codeons c3m1 1k
rc3m0 codeoffs c3m0 1k

* enable released in a period with PP high
ven ens 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ens en 1k

* 0.4 Vpp differential square over 10 periods, 50 Ohm a side, running from the start
* Five high samples and five low give a 50 ns output pattern with every phase at least 5 code units from zero.
vinp inps 0 pulse(0.75 0.95 0.5n 100p 100p 24.9n 50n)
vinn inns 0 pulse(0.95 0.75 0.5n 100p 100p 24.9n 50n)
rinp inps inp 50
rinn inns inn 50

* equalizer with its calibration logic
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ done outap outan outbp outbn vdd vss baytap
.include ../spice/baytap.sp

* transient to three output patterns past DONE; the record goes to scripts/wake.py
.tran 50p 1200n 0 0.5n uic
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12
.save v(vdd) v(en) v(xdut.biasok) v(xdut.cal) v(xdut.sel) v(done) v(adcap) v(adcan) v(adcbp) v(adcbn)
+ v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
.control
* Keep the default trtol of 7. ngspice drops it to 1 for any XSPICE device, and the bridges here have explicit edges.
set xtrtol=7

* run past the supply ramp, where DONE is undefined
stop when time > 100n
run
let half = vecmax(v(vdd))/2

* run to DONE, then 160 ns more
* The record ends once the script has three patterns after DONE: one that may still settle and two that must agree.
delete all
stop when v(done) > $&half
resume
let tail = time[length(time)-1] + 160n
delete all
stop when time > $&tail
resume

* write the record
* Write the points as simulated, because linearize pads a stopped run with zeros up to the end of .tran.
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(vdd) v(en) v(xdut.biasok) v(xdut.cal) v(xdut.sel) v(done) v(adcap) v(adcan) v(adcbp) v(adcbn)
+ v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
.endc
