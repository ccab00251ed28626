kind = "analog"
kit = "sky130"

[library]
cells = ["mismatch_probe"]
layout = ""
schematic = "tests/cases/mismatch_probe/probe.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "repeat"
deck = "tests/cases/mismatch_probe/repeat.sp"

[[spec]]
name = "cap_held"
about = "passes 2 to 4 whose MiM capacitance differs from pass 1"
figure = "repeat.cap_changes"
max = 0
samples = 3

[[spec]]
name = "current_held"
about = "passes 2 to 4 whose drain current differs from pass 1"
figure = "repeat.current_changes"
max = 0
samples = 3
