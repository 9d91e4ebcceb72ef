kind = "analog"
kit = "sky130"
name = "memory-case"

# one netlist a run: signoff sim tests/cases/memory.toml memory --corner tt -D schematic=FILE
[vars]
schematic = "tests/cases/memory_shift.spice"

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
name = "memory"
deck = "benches/strongarm_memory.sp"
