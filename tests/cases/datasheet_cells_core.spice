* written by hand in the form of signoff's cells.spice, the summing core extracted
* The cells of bench settle
* ota, extracted by the project
* ota
.subckt ota INP INN OUTP OUTN CMC CMR PBIAS NBIAS VDD VSS
.ends
* cmfb, extracted by the project
* cmfb
.subckt cmfb OUTP OUTN CMC CMR VOCM AMP RST VDD VSS
.ends
* bias
.subckt bias EN NBIAS PBIAS BIASOK VCMI VCMS VOCM VTRH VTRL VDD VSS
.ends
