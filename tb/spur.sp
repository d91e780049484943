spur: fs/2 tone before and after calibration and the wake time, all tap bits on, a sine at fs/5

* link sources and ADC loads
.include harness.inc
.include spur_codes.inc

* enable released in a period with PP low
ven ens 0 pwl(0 0 17.3n 0 17.35n {vdd})
ren ens en 1k

* sine at fs/5 for about 400 mVpp differential at the output, 50 Ohm a side
* The codes +15 +15 -15 -15 give 3.08 times one tap's weight at fs/5. The input's period of 5 clock periods
* is odd, so each OTA sees every phase of the input once in 10 periods, in which the slots rotate twice, and
* every output repeats exactly 10 periods later. No harmonic of fs/5 falls on fs/2.
vinp inps 0 sin(0.85 0.0766 40meg 0 0 20)
vinn inns 0 sin(0.85 -0.0766 40meg 0 0 20)
rinp inps inp 50
rinn inns inn 50

* equalizer with its calibration logic
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ done outap outan outbp outbn vdd vss baytap
.include ../spice/baytap.sp

* transient to the last output after DONE that the script reads; the record goes to scripts/spur.py
.tran 50p 1200n 0 0.4n uic
* Keep ngspice's default vntol and abstol, and a largest step of 0.4 ns. With vntol=1e-5 and abstol=1e-10 the
* second mismatch sample at tt stopped on a timestep too small at 270.8 ns, and with a largest step of 0.5 ns the
* first sample at ss_cold stopped at 276.4 ns.
.option klu reltol=1e-3 vntol=1e-6 abstol=1e-12
.save v(vdd) v(en) v(xdut.biasok) v(adcap) v(adcan) v(adcbp) v(adcbn) v(xdut.cal) v(done)
+ v(outap) v(outan) v(outbp) v(outbn)
+ v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
+ v(xdut.xcore.vtrh) v(xdut.xcore.vtrl) v(xdut.xcore.vocm)
.control
* Keep the default trtol of 7. ngspice drops it to 1 for any XSPICE device, and the bridges here have explicit edges.
set xtrtol=7

* run past the supply ramp, where DONE is undefined
stop when time > 100n
run
let half = vecmax(v(vdd))/2

* run to DONE, then to the last output that the script reads
* The script reads two patterns of 10 outputs from the second period after DONE, so its last output is that of
* period ceil(DONE/5 ns) + 20, held 2.5 ns into the next period at 5 ns ceil(DONE/5 ns) + 107.5 ns. DONE's crossing
* is interpolated between the points around it as the script takes it, so the record ends no later than needed.
delete all
stop when v(done) > $&half
resume
let stopped = length(time) - 1
let crossed = time[stopped-1] + (half - v(done)[stopped-1])*(time[stopped] - time[stopped-1])/(v(done)[stopped] - v(done)[stopped-1])
let tail = 5n*ceil(crossed/5n) + 107.5n
delete all
stop when time > $&tail
resume

* write the record
* Write the points as simulated, because linearize pads a stopped run with zeros up to the end of .tran.
set wr_singlescale
set wr_vecnames
wrdata spur.dat v(vdd) v(en) v(xdut.biasok) v(adcap) v(adcan) v(adcbp) v(adcbn) v(xdut.cal) v(done)
+ v(outap) v(outan) v(outbp) v(outbn)
+ v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
+ v(xdut.xcore.vtrh) v(xdut.xcore.vtrl) v(xdut.xcore.vocm)
.endc
