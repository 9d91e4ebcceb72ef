kind = "analog"
kit = "sky130"
name = "offset-case"

# one netlist a run: signoff sim tests/cases/offset.toml offset -D schematic=FILE
[vars]
schematic = "tests/cases/offset_ideal.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm = 0.9, dvin = 0.01, fclk = 100e6, rsrc = 1000.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
params = {vcm = 0.9, dvin = 0.01, fclk = 100e6, rsrc = 1000.0}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
params = {vcm = 0.9, dvin = 0.01, fclk = 100e6, rsrc = 1000.0}

[[cell]]
name = "strongarm"
schematic = "$schematic"
layout = ""

[[bench]]
name = "offset"
deck = "benches/strongarm_offset.sp"

# a row with samples, so that --samples N draws mismatch; the cases judge its figure themselves, so the
# row is a stretch row, which gates nothing: a sigma over a handful of samples says little
[[spec]]
name = "offset"
figure = "offset.offset_mv"
samples = 5
statistic = "sigma"
stretch = true
max = 4.0
unit = "mV"
corners = ["tt"]
reason = "the cases run at the typical corner"
