# written by hand in the form of a signoff configuration, for tests/test_datasheet.py
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "settle"
deck = "tb/settle.sp"

[[bench]]
name = "spur"
deck = "tb/spur.sp"
post = "python3 scripts/spur.py"

[[bench]]
name = "taps"
deck = "tb/taps.sp"
post = "python3 scripts/weights.py taps"

[[bench]]
name = "inbuf"
deck = "tb/inbuf.sp"

[[bench]]
name = "logic"
command = "sh -c 'true'"
no_corners = "the calibration logic is simulated at RTL"

[[spec]]
name = "follower_common_mode"
figure = "inbuf.cm_v"
min = 0.15
max = 0.55
unit = "V"
about = "input followers' output common mode"
