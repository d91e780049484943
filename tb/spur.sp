spur: fs/2 tone before and after calibration, all tap bits on, a sine at 3 fs/32

* link sources and ADC loads
.include harness.inc
.include codes15.inc

* enable released in a period with PP low
ven ens 0 pwl(0 0 17.3n 0 17.35n {vdd})
ren ens en 1k

* sine at 3 fs/32 for about 400 mVpp differential at the output, 50 Ohm a side
vinp inps 0 sin(0.85 0.074 18.75meg 0 0 20)
vinn inns 0 sin(0.85 -0.074 18.75meg 0 0 20)
rinp inps inp 50
rinn inns inn 50

* equalizer with its calibration logic
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ done outap outan outbp outbn vdd vss baytap
.include ../spice/baytap.sp

* transient past DONE and 32 outputs; the record goes to scripts/spur.py
.tran 50p 1000n uic
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10
.save v(vdd) v(adcap) v(adcan) v(adcbp) v(adcbn) v(xdut.cal) v(done)
+ v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
.control
* Keep the default trtol of 7. ngspice drops it to 1 for any XSPICE device, and the bridges here have explicit edges.
set xtrtol=7
run
meas tran supply find v(vdd) at=11n
let half = supply/2
let trima = 0
let trimb = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level_a find v(xdut.trima$bit) at=990n
  meas tran level_b find v(xdut.trimb$bit) at=990n
  let trima = trima + weight*(level_a gt half)
  let trimb = trimb + weight*(level_b gt half)
  let weight = weight/2
end
print trima trimb
linearize v(vdd) v(adcap) v(adcan) v(adcbp) v(adcbn) v(xdut.cal) v(done)
set wr_singlescale
set wr_vecnames
wrdata spur.dat v(vdd) v(adcap) v(adcan) v(adcbp) v(adcbn) v(xdut.cal) v(done)
.endc
