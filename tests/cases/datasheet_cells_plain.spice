* written by hand in the form of signoff's cells.spice, schematics only
* The cells of bench inbuf
* bias
.subckt bias EN NBIAS PBIAS BIASOK VCMI VCMS VOCM VTRH VTRL VDD VSS
.ends
* inbuf
.subckt inbuf INP INN VICM CAL NBIAS BUFP BUFN VDD VSS
.ends
