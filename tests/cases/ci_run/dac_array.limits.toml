# dac_array: the drawn resistor array with its switches, judged on its own extraction
# Locked. The project copies this file unchanged to signoff/dac_array.limits.toml
# and includes it from signoff/dac_array.toml, which adds the cell, its layout and the bench.

kind = "analog"
kit = "sky130"

# CORNERS
# The same three corners as signoff/firth_ladder.limits.toml.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vrefp = 0.65, vrefn = 0.15, ibias = 10e-6}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = {vrefp = 0.65, vrefn = 0.15, ibias = 10e-6}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
params = {vrefp = 0.65, vrefn = 0.15, ibias = 10e-6}

# THE ARRAY ALONE, EXTRACTED, WITH MISMATCH

[[spec]]
name = "span_ratio_array"
figure = "array.span_ratio"
min = 0.499
max = 0.501
about = "low-range span over high-range span at the summing node, array alone, each from code 0 to code 1023, with mismatch"
samples = 10
corners = ["tt", "slow_cold", "fast_hot"]
