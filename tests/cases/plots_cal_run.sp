wake: enable to a calibrated and settled output, input pattern running through calibration
* written by hand in the form of the deck that make cal writes, for tests/test_plots.py
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp -40
.param vdd=1.08
.option seed=1 method=gear reltol=1e-4
