include = "tests/cases/wire_limits.toml"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"
minutes = 50

[[bench]]
name = "vco"
command = "python3 -m benches.vco"
minutes = 20

[[bench]]
name = "pfd"
deck = "benches/pfd.sp"

[[bench]]
name = "logic"
command = "python3 -m benches.logic"
no_corners = "no process corner"

[[spec]]
name = "pfd_reset_short"
figure = "pfd.reset_ps"
min = 30.0
unit = "ps"

[[spec]]
name = "pfd_reset_long"
figure = "pfd.reset_ps"
max = 50.0
unit = "ps"

[[spec]]
name = "line_shift"
figure = "vco.line_shift_uv"
min = -100.0
max = 100.0
unit = "uV"

[[bench]]
name = "power"
command = "python3 -m benches.power"
minutes = 30

[[spec]]
name = "power"
figure = "power.power_mw"
max = 12.5
unit = "mW"
corners = ["tt"]
