include = "signoff/dac_array.limits.toml"

# Every operating point of the extracted circuit needs gmin stepping, so the first plain Newton attempt is skipped.
# It cost about 1.4 s an operating point at tt, and the levels are the same.
[spice]
options = "noopiter"

[library]
cells = ["dac_array"]
layout = "build/gds/{cell}.gds"
schematic = "spice/{cell}.spice"

[[bench]]
name = "array"
deck = "benches/array.sp"
minutes = 4

[[fault]]
name = "strap_unit"
patch = "tests/faults/strap_unit.patch"
build = "make gds"
fails = "lvs"
