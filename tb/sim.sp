sim: impulse response of the whole equalizer for one code on each tap

.param c0=15 c1=-8 c2=4 c3=-2

* link sources and ADC loads
.include harness.inc

* enable after 20 ns, no calibration, trims at mid-code
.include nocal.inc

* sign-magnitude code bits from the signed codes
vc0s c0ss 0 {vdd*(c0<0)}
vc0m3 c0m3s 0 {vdd*floor(abs(c0)/8)}
vc0m2 c0m2s 0 {vdd*(floor(abs(c0)/4)-2*floor(abs(c0)/8))}
vc0m1 c0m1s 0 {vdd*(floor(abs(c0)/2)-2*floor(abs(c0)/4))}
vc0m0 c0m0s 0 {vdd*(abs(c0)-2*floor(abs(c0)/2))}
vc1s c1ss 0 {vdd*(c1<0)}
vc1m3 c1m3s 0 {vdd*floor(abs(c1)/8)}
vc1m2 c1m2s 0 {vdd*(floor(abs(c1)/4)-2*floor(abs(c1)/8))}
vc1m1 c1m1s 0 {vdd*(floor(abs(c1)/2)-2*floor(abs(c1)/4))}
vc1m0 c1m0s 0 {vdd*(abs(c1)-2*floor(abs(c1)/2))}
vc2s c2ss 0 {vdd*(c2<0)}
vc2m3 c2m3s 0 {vdd*floor(abs(c2)/8)}
vc2m2 c2m2s 0 {vdd*(floor(abs(c2)/4)-2*floor(abs(c2)/8))}
vc2m1 c2m1s 0 {vdd*(floor(abs(c2)/2)-2*floor(abs(c2)/4))}
vc2m0 c2m0s 0 {vdd*(abs(c2)-2*floor(abs(c2)/2))}
vc3s c3ss 0 {vdd*(c3<0)}
vc3m3 c3m3s 0 {vdd*floor(abs(c3)/8)}
vc3m2 c3m2s 0 {vdd*(floor(abs(c3)/4)-2*floor(abs(c3)/8))}
vc3m1 c3m1s 0 {vdd*(floor(abs(c3)/2)-2*floor(abs(c3)/4))}
vc3m0 c3m0s 0 {vdd*(abs(c3)-2*floor(abs(c3)/2))}
rc0s c0ss c0s 1k
rc0m3 c0m3s c0m3 1k
rc0m2 c0m2s c0m2 1k
rc0m1 c0m1s c0m1 1k
rc0m0 c0m0s c0m0 1k
rc1s c1ss c1s 1k
rc1m3 c1m3s c1m3 1k
rc1m2 c1m2s c1m2 1k
rc1m1 c1m1s c1m1 1k
rc1m0 c1m0s c1m0 1k
rc2s c2ss c2s 1k
rc2m3 c2m3s c2m3 1k
rc2m2 c2m2s c2m2 1k
rc2m1 c2m1s c2m1 1k
rc2m0 c2m0s c2m0 1k
rc3s c3ss c3s 1k
rc3m3 c3m3s c3m3 1k
rc3m2 c3m2s c3m2 1k
rc3m1 c3m1s c3m1 1k
rc3m0 c3m0s c3m0 1k

* one impulse pair, +-0.2 V differential in periods 60 and 70, 50 Ohm a side
vinp inps 0 pwl(0 0.85 300.5n 0.85 300.6n 0.95 305.5n 0.95 305.6n 0.85 350.5n 0.85 350.6n 0.75 355.5n 0.75 355.6n 0.85)
vinn inns 0 pwl(0 0.85 300.5n 0.85 300.6n 0.75 305.5n 0.75 305.6n 0.85 350.5n 0.85 350.6n 0.95 355.5n 0.95 355.6n 0.85)
rinp inps inp 50
rinn inns inn 50

* equalizer
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core
.include ../spice/core.sp

* transient; tap r is the pair difference of the held outputs of periods 61+r and 71+r over 0.4 V
.tran 50p 380n uic
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10
.save v(adcap) v(adcan) v(adcbp) v(adcbn)
.control
run
let ya = v(adcap)-v(adcan)
let yb = v(adcbp)-v(adcbn)
meas tran p0 find yb at=312.5n
meas tran m0 find yb at=362.5n
meas tran p1 find ya at=317.5n
meas tran m1 find ya at=367.5n
meas tran p2 find yb at=322.5n
meas tran m2 find yb at=372.5n
meas tran p3 find ya at=327.5n
meas tran m3 find ya at=377.5n
let tap0 = (p0-m0)/0.4
let tap1 = (p1-m1)/0.4
let tap2 = (p2-m2)/0.4
let tap3 = (p3-m3)/0.4
print tap0 tap1 tap2 tap3
.endc
