include = "signoff/bresar.limits.toml"

[spice]
options = "method=gear reltol=1e-4"

[library]
schematic = ["build/xschem/{cell}.spice"]

[[cell]]
name = "delay_line"

[[cell]]
name = "booster"
layout = "build/layout/booster.gds"

[[cell]]
name = "sar_control"
schematic = ["build/logic/sar_control.spice"]

[[bench]]
name = "adc"
command = "python3 benches/adc.py"
cell = ["delay_line", "booster", "sar_control"]
minutes = 100

[[bench]]
name = "cdac"
deck = "benches/cdac.sp"

[[spec]]
name = "gain_error"
figure = "cdac.gain_error_lsb"
max = 1

[[fault]]
name = "level_sense"
patch = "tests/faults/level_sense.patch"
fails = "spec:logic_bench"
