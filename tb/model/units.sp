model units: capacitance of the tap unit, the trim unit and the feedback capacitor

* one kit capacitor of each kind, driven by 1 V at 10 MHz
vtap tapin 0 dc 0 ac 1
xtap tapin 0 cap_cmim w=1.8e-6 l=1.8e-6 m=1
vtrim trimin 0 dc 0 ac 1
xtrim trimin 0 cap_cmim w=1.23e-6 l=1.23e-6 m=1
vfb fbin 0 dc 0 ac 1
xfb fbin 0 cap_cmim w=1.8e-6 l=1.8e-6 m=30

.control
ac lin 1 10meg 10meg
let tap_ff = 1e15*abs(imag(i(vtap)))/(2*pi*10meg)
let trim_ff = 1e15*abs(imag(i(vtrim)))/(2*pi*10meg)
let feedback_ff = 1e15*abs(imag(i(vfb)))/(2*pi*10meg)
echo "tap_unit_ff = $&tap_ff"
echo "trim_unit_ff = $&trim_ff"
echo "feedback_ff = $&feedback_ff"
.endc
