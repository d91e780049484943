summing amplifier loop gain
.include spice/summer.sp

.param va=1 ia=0 nph=180 amp=1

* supply and bias currents
vdd vdd 0 {vdd}
ipb pbias 0 10u
xmpb pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
inb vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* ladder levels
vcmi vcmi 0 {0.2*vdd/1.2}
vcms vcms 0 {0.35*vdd/1.2}
vocm vocm 0 {0.45*vdd/1.2}
vtrh vtrh 0 {0.375*vdd/1.2}
vtrl vtrl 0 {0.25*vdd/1.2}

* phase levels, amplify (amp=1) or reset (amp=0)
vamp amp 0 {amp*vdd}
vrst rst 0 {(1-amp)*vdd}
vrd rd 0 {amp*vdd}
vacq acq 0 0
vacqb acqb 0 {vdd}
vtop top 0 0

* four read units and the bus wiring
xu0 vcms vcms vcms vcms vcms vcms vcms vcms acq acqb top rd vcmi sump sumn vdd 0 shunit
xu1 vcms vcms vcms vcms vcms vcms vcms vcms acq acqb top rd vcmi sump sumn vdd 0 shunit
xu2 vcms vcms vcms vcms vcms vcms vcms vcms acq acqb top rd vcmi sump sumn vdd 0 shunit
xu3 vcms vcms vcms vcms vcms vcms vcms vcms acq acqb top rd vcmi sump sumn vdd 0 shunit
xwbp sump 0 cparasitic C=65f
xwbn sumn 0 cparasitic C=65f

* amplifier with its loop opened at the OTA outputs, trim at mid-code
xsum sump sumn amp rst vdd 0 0 0 0 0 vcmi vocm vtrh vtrl pbias nbias otap otan outp outn cmc cmr vdd 0 sumcore

* ADC sampling capacitors behind their switches, comparator input
xmsp outp vdd adcp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsp adcp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xmsn outn vdd adcn 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsn adcn 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xwcp outp 0 cparasitic C=5f
xwcn outn 0 cparasitic C=5f

* Tian probes, odd (nph=180) or even (nph=0) excitation
vprp otap outp dc 0 ac {va} 0
iprp 0 outp dc 0 ac {ia} 0
vprn otan outn dc 0 ac {va} {nph}
iprn 0 outn dc 0 ac {ia} {nph}

* The floating nodes of the amplify phase get their reset levels through 1 GH, which is open above 1 MHz.
lbop outp vocm 1G
lbon outn vocm 1G
lbsp sump vcmi 1G
lbsn sumn vcmi 1G
lbcm cmc cmr 1G

* The read units' input plates float in the amplify phase, so every node gets 1 TOhm to ground for the operating point.
.option rshunt=1e12

.control
save outp i(vprp)

* differential loop, amplify phase
* Tian's method from the P-side probe: Tv and Ti from the two runs, T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 40 1meg 20g
let vb1 = v(outp)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac1.vb1+1)/ac1.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
meas ac dm_dc find tdb at=1meg
meas ac dm_fu when tdb=0 fall=1
meas ac dm_ph find tph when tdb=0 fall=1
let dm_pm = 180 + dm_ph
set dm_pm = $&dm_pm

* common-mode loop, amplify phase
alterparam va=1
alterparam ia=0
alterparam nph=0
reset
ac dec 40 1meg 20g
let vb1 = v(outp)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac3.vb1+1)/ac3.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
meas ac cm_dc find tdb at=1meg
meas ac cm_fu when tdb=0 fall=1
meas ac cm_ph find tph when tdb=0 fall=1
let cm_pm = 180 + cm_ph
set cm_pm = $&cm_pm

* differential loop, reset phase
alterparam va=1
alterparam ia=0
alterparam nph=180
alterparam amp=0
reset
ac dec 40 1meg 20g
let vb1 = v(outp)
alterparam va=0
alterparam ia=1
reset
ac dec 40 1meg 20g
let ip2 = i(vprp)
let tv = -(ac5.vb1+1)/ac5.vb1
let ti = -ip2/(ip2+1)
let t = (tv*ti-1)/(tv+ti+2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
meas ac rst_peak_db max tdb

* reset phase has no crossing while its loop gain stays below 0 dB
let pm = $dm_pm
if rst_peak_db > 0
  meas ac rst_ph find tph when tdb=0 fall=1
  let rst_pm = 180 + rst_ph
  if rst_pm < pm
    let pm = rst_pm
  end
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $cm_pm"
.endc
.end
