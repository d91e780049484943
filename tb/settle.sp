summing amplifier settling
.include spice/summer.sp

.param tamp=5n
.param per={5n+tamp}
.param vd=0.1

* supply and bias currents
vdd vdd 0 {vdd}
ipb pbias 0 10u
xmpb pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
inb vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* ladder levels behind 1 kOhm and their decoupling
vcmi vcmi_s 0 {0.2*vdd/1.2}
rcmi vcmi_s vcmi 1k
ccmi vcmi 0 10p
vocm vocm_s 0 {0.45*vdd/1.2}
rocm vocm_s vocm 1k
cocm vocm 0 10p
vtrh vtrh_s 0 {0.375*vdd/1.2}
rtrh vtrh_s vtrh 1k
ctrh vtrh 0 10p
vtrl vtrl_s 0 {0.25*vdd/1.2}
rtrl vtrl_s vtrl 1k
ctrl vtrl 0 10p

* phases, reset and acquire then amplify and read
vrst rst_s 0 pulse({vdd} 0 5.2n 50p 50p {tamp+0.15n} {per})
rrst rst_s rst 1k
vacq acq_s 0 pulse({vdd} 0 5.2n 50p 50p {tamp+0.15n} {per})
racq acq_s acq 1k
vacqb acqb_s 0 pulse(0 {vdd} 5.2n 50p 50p {tamp+0.15n} {per})
racqb acqb_s acqb 1k
vtop top_s 0 pulse({vdd} 0 5.12n 50p 50p {tamp+0.23n} {per})
rtop top_s top 1k
vamp amp_s 0 pulse(0 {vdd} 5.4n 50p 50p {tamp-0.25n} {per})
ramp amp_s amp 1k
vrd rd_s 0 pulse(0 {vdd} 5.4n 50p 50p {tamp-0.25n} {per})
rrd rd_s rd 1k
vsmp smp_s 0 pulse(0 {vdd} 5.4n 50p 50p {tamp-0.25n} {per})
rsmp smp_s smp 1k

* bit lines, all bits on, sign alternating every acquisition
* The sign changes 1 ns into an acquisition, so no bit-line edge couples into a unit while it is read.
vblp blp_s 0 pulse({0.35*vdd/1.2+vd/2} {0.35*vdd/1.2-vd/2} {per+1n} 50p 50p {per-50p} {2*per})
vbln bln_s 0 pulse({0.35*vdd/1.2-vd/2} {0.35*vdd/1.2+vd/2} {per+1n} 50p 50p {per-50p} {2*per})
rbl3p blp_s bl3p 1k
rbl2p blp_s bl2p 1k
rbl1p blp_s bl1p 1k
rbl0p blp_s bl0p 1k
rbl3n bln_s bl3n 1k
rbl2n bln_s bl2n 1k
rbl1n bln_s bl1n 1k
rbl0n bln_s bl0n 1k

* four read units on the bus
xu0 bl3p bl3n bl2p bl2n bl1p bl1n bl0p bl0n acq acqb top rd vcmi sump sumn vdd 0 shunit
xu1 bl3p bl3n bl2p bl2n bl1p bl1n bl0p bl0n acq acqb top rd vcmi sump sumn vdd 0 shunit
xu2 bl3p bl3n bl2p bl2n bl1p bl1n bl0p bl0n acq acqb top rd vcmi sump sumn vdd 0 shunit
xu3 bl3p bl3n bl2p bl2n bl1p bl1n bl0p bl0n acq acqb top rd vcmi sump sumn vdd 0 shunit
xwbp sump 0 cparasitic C=65f
xwbn sumn 0 cparasitic C=65f

* summing amplifier, trim at mid-code
xsum sump sumn amp rst vdd 0 0 0 0 0 vcmi vocm vtrh vtrl pbias nbias outp outn vdd 0 summer

* ADC sampling capacitors behind their switches, comparator input
xmsp outp smp adcp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsp adcp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xmsn outn smp adcn 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsn adcn 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xwcp outp 0 cparasitic C=5f
xwcn outn 0 cparasitic C=5f

.control
save outp outn
* take the output at the end of the third amplify phase
let tend = 10.2e-9 + 2*10e-9
tran 10p 30.5n
meas tran shortp find v(outp) at=$&tend
meas tran shortn find v(outn) at=$&tend
let short = shortp - shortn
set short = $&short

* repeat with a 25 ns amplify phase for the settled value
alterparam tamp=25n
reset
let tend = 30.2e-9 + 2*30e-9
tran 10p 90.5n
meas tran longp find v(outp) at=$&tend
meas tran longn find v(outn) at=$&tend
let vlong = longp - longn

if abs(vlong) < 0.05
  echo "settle: no output step, figure withheld"
  quit 1
end
let error = 100*abs($short - vlong)/abs(vlong)
echo "error_pct = $&error"
.endc
.end
