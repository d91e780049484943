summing amplifier output noise
.include spice/summer.sp

* supply and bias currents
vdd vdd 0 {vdd}
ipb pbias 0 10u
xmpb pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
inb vdd nbias 10u
xmnb nbias nbias 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1

* ladder levels
vcmi vcmi 0 {0.2*vdd/1.2}
vcms vcms 0 {0.35*vdd/1.2} ac 1
vocm vocm 0 {0.45*vdd/1.2}
vtrh vtrh 0 {0.375*vdd/1.2}
vtrl vtrl 0 {0.25*vdd/1.2}

* amplify phase
vamp amp 0 {vdd}
vrst rst 0 0
vrd rd 0 {vdd}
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

* amplifier, trim at mid-code
xsum sump sumn amp rst vdd 0 0 0 0 0 vcmi vocm vtrh vtrl pbias nbias outp outn outp outn cmc cmr vdd 0 sumcore

* ADC sampling capacitors behind their switches, comparator input
xmsp outp vdd adcp 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsp adcp 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xmsn outn vdd adcn 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xcsn adcn 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xwcp outp 0 cparasitic C=5f
xwcn outn 0 cparasitic C=5f

* The floating nodes of the amplify phase get their reset levels through 1 GH, which is open and silent above 1 MHz.
lbop outp vocm 1G
lbon outn vocm 1G
lbsp sump vcmi 1G
lbsn sumn vcmi 1G
lbcm cmc cmr 1G
.option rshunt=1e12

* temperature as a voltage for the kT/C terms
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1

* This is an estimate and not a periodic noise analysis.
* The amplify-phase noise of the OTA and switches comes from .noise from 1 MHz, since the reset every period removes slower noise.
* The charge noise sampled on the read units and on the reset summing node is added as kT/C referred through Cf.
.control
op
let kt = 1.380649e-23*v(kelvin)
set kt = $&kt
noise v(outp,outn) vcms dec 20 1meg 10g
setplot noise2
let amplify = onoise_total
let cu = 5.15e-15
let cf = 30*cu
let cs = 60*cu
let cnode = cf + 63*2.13e-15 + 55e-15
let sampled = 2*$kt*cs/(cf*cf)
let reset = 2*$kt*cnode/(cf*cf)
let total = 1e6*sqrt(amplify^2 + sampled + reset)
let amp_uv = 1e6*amplify
let samp_uv = 1e6*sqrt(sampled)
let rst_uv = 1e6*sqrt(reset)
echo "amplify_uvrms = $&amp_uv"
echo "sampled_uvrms = $&samp_uv"
echo "reset_uvrms = $&rst_uv"
echo "output_uvrms = $&total"
.endc
.end
