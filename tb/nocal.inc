* Enable, calibration and trim inputs for the benches that run without the logic

* enable after 20 ns, no calibration, trims at mid-code
ven ens 0 pwl(0 0 20n 0 20.05n {vdd})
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
