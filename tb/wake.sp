wake: enable to a calibrated and settled output, full-scale input toggling throughout

* link sources and ADC loads
.include harness.inc
.include codes15.inc

* enable released in a period with PP high
ven ens 0 pwl(0 0 12.3n 0 12.35n {vdd})
ren ens en 1k

* full-scale square at fs/2, 0.4 Vpp differential, 50 Ohm a side
vinp inps 0 pulse(0.75 0.95 0.5n 100p 100p 4.9n 10n)
vinn inns 0 pulse(0.95 0.75 0.5n 100p 100p 4.9n 10n)
rinp inps inp 50
rinn inns inn 50

* equalizer with its calibration logic
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ done outap outan outbp outbn vdd vss baytap
.include ../spice/baytap.sp

* transient to DONE
.tran 50p 1100n uic
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10
.save v(vdd) v(en) v(done) v(xdut.biasok) v(xdut.trima5) v(xdut.trima4) v(xdut.trima3) v(xdut.trima2) v(xdut.trima1) v(xdut.trima0)
+ v(xdut.trimb5) v(xdut.trimb4) v(xdut.trimb3) v(xdut.trimb2) v(xdut.trimb1) v(xdut.trimb0)
.control
* Keep the default trtol of 7. ngspice drops it to 1 for any XSPICE device, and the bridges here have explicit edges.
set xtrtol=7
run
meas tran supply find v(vdd) at=11n
let half = supply/2
meas tran en_ns when v(en)=half rise=1
meas tran done_ns when v(done)=half rise=1 td=12n
meas tran biasok_ns when v(xdut.biasok)=half rise=1 td=12n
let ready_ns = (done_ns - en_ns)*1e9
let biasok_after_en_ns = (biasok_ns - en_ns)*1e9
let trima = 0
let trimb = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level_a find v(xdut.trima$bit) at=1090n
  meas tran level_b find v(xdut.trimb$bit) at=1090n
  let trima = trima + weight*(level_a gt half)
  let trimb = trimb + weight*(level_b gt half)
  let weight = weight/2
end
print ready_ns biasok_after_en_ns trima trimb
.endc
