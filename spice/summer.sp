* summing amplifier

.subckt summer SUMP SUMN AMP RST T5 T4 T3 T2 T1 T0 VCMI VOCM VTRH VTRL PBIAS NBIAS OUTP OUTN VDD VSS
* core with the OTA outputs tied to the summer outputs
xcore SUMP SUMN AMP RST T5 T4 T3 T2 T1 T0 VCMI VOCM VTRH VTRL PBIAS NBIAS OUTP OUTN OUTP OUTN cmc cmr VDD VSS sumcore
.ends summer

* The OTA outputs (OTAP, OTAN) and the CMFB nodes are ports here only so that the loop testbench can open the loop.
.subckt sumcore SUMP SUMN AMP RST T5 T4 T3 T2 T1 T0 VCMI VOCM VTRH VTRL PBIAS NBIAS OTAP OTAN OUTP OUTN CMC CMR VDD VSS

* amplifier and common-mode feedback
* OTA, 1.1 mA for 6 mS against about 0.5 pF per side (OTAP - OTAN rises with gatep - gaten)
xota gatep gaten OTAP OTAN CMC CMR PBIAS NBIAS VDD VSS ota
* CMFB, 113 fF sense and refresh capacitors a side, output short in reset
xcmfb OUTP OUTN CMC CMR VOCM AMP RST VDD VSS cmfb

* offset trim
* 63 units of 2.47 fF per side. Code units sit on gatep, whose feedback capacitor goes to OUTN, so a higher code raises OUTP - OUTN.
xtrim T5 T4 T3 T2 T1 T0 AMP VTRH VTRL gatep gaten VDD VSS trimdac

* feedback capacitors
* 30 Cu of 1.8 um square, 154 fF, gain 0.5 for a 15 Cu tap
xcfp gaten OUTP cap_cmim w=1.8e-6 l=1.8e-6 m=30
* 30 Cu, matched to the P side
xcfn gatep OUTN cap_cmim w=1.8e-6 l=1.8e-6 m=30

* bus switches
* 8 um, about 150 ohm at 0.88 V of drive, a 60 ps pole with the 373 fF bus
xmbusp gaten AMP SUMP VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
* 8 um, matched to the P side
xmbusn gatep AMP SUMN VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1

* reset switches
* 2 um, settles the summing node to VCMI well inside the reset phase
xmrstip gaten RST VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* 2 um, matched to the P side
xmrstin gatep RST VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* wire loads
* summing node, switches to the pair gates and Cf
xwgp gatep VSS cparasitic C=10f
* summing node, N side
xwgn gaten VSS cparasitic C=10f
* output, OTA to Cf, CMFB and the pins
xwop OUTP VSS cparasitic C=15f
* output, N side
xwon OUTN VSS cparasitic C=15f

.ends sumcore
