# written by hand in the form of a signoff limits file, for tests/test_datasheet.py

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "settle_error"
figure = "settle.error_pct"
max = 1
unit = "%"
about = "summing output error at the end of the amplify phase"

[[spec]]
name = "spur_cal"
figure = "spur.cal_dbc"
max = -38
unit = "dBc"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]
about = "fs/2 spur after calibration"

[[spec]]
name = "power"
figure = "taps.power_mw"
max = 15
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner"
about = "average supply power at 200 MS/s"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic has no transistor corner"
about = "failed checks of the calibration bench"

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 1
unit = "%FS"
about = "model against transistors"

[[spec]]
name = "sfdr_fs8"
figure = "model.sfdr_db"
min = 40
unit = "dB"
stretch = true
about = "SFDR at fs/8 on the model"
