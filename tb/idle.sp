idle: supply current in power-down with CLK, PP and PTR running

* link sources and ADC loads
.include harness.inc

* enable held low, codes all on, trims at mid-code
ven ens 0 0
ren ens en 1k
vcal cals 0 0
rcal cals cal 1k
vsel sels 0 0
rsel sels sel 1k
vtrim5 trim5s 0 {vdd}
rtrima5 trim5s trima5 1k
rtrimb5 trim5s trimb5 1k
rtrima4 vss trima4 1k
rtrima3 vss trima3 1k
rtrima2 vss trima2 1k
rtrima1 vss trima1 1k
rtrima0 vss trima0 1k
rtrimb4 vss trimb4 1k
rtrimb3 vss trimb3 1k
rtrimb2 vss trimb2 1k
rtrimb1 vss trimb1 1k
rtrimb0 vss trimb0 1k
vcode codes 0 {vdd}
rc0s codes c0s 1k
rc0m3 codes c0m3 1k
rc0m2 codes c0m2 1k
rc0m1 codes c0m1 1k
rc0m0 codes c0m0 1k
rc1s codes c1s 1k
rc1m3 codes c1m3 1k
rc1m2 codes c1m2 1k
rc1m1 codes c1m1 1k
rc1m0 codes c1m0 1k
rc2s codes c2s 1k
rc2m3 codes c2m3 1k
rc2m2 codes c2m2 1k
rc2m1 codes c2m1 1k
rc2m0 codes c2m0 1k
rc3s codes c3s 1k
rc3m3 codes c3m3 1k
rc3m2 codes c3m2 1k
rc3m1 codes c3m1 1k
rc3m0 codes c3m0 1k

* input at its common mode
vinp inp 0 0.85
vinn inn 0 0.85

* equalizer
xdut inp inn clk pp ptr0 ptr1 ptr2 ptr3 ptr4 en
+ c0s c0m3 c0m2 c0m1 c0m0 c1s c1m3 c1m2 c1m1 c1m0 c2s c2m3 c2m2 c2m1 c2m0 c3s c3m3 c3m2 c3m1 c3m0
+ trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ cal sel comp lclk ppl biasok outap outan outbp outbn vdd vss core
.include ../spice/core.sp

* transient: the clock sources draw their own current, so only the supply source is measured
.tran 20p 100n uic
.option klu reltol=1e-3 vntol=1e-5 abstol=1e-10
.save i(vdd) v(lclk) v(xdut.acq0) v(xdut.rd0) v(xdut.ampa)
.control
run
meas tran idd avg i(vdd) from=50n to=100n
meas tran lclk_pp pp v(lclk) from=50n to=100n
meas tran drive_pp pp v(xdut.acq0) from=50n to=100n
let current_ua = -idd*1e6
print current_ua
let switching_mv = max(lclk_pp, drive_pp)*1000
print switching_mv
.endc
