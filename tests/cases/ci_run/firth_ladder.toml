include = "signoff/firth_ladder.limits.toml"

# FOURTH CORNER
# Fast NMOS with slow PMOS at high supply and hot leaves the op-amp's first stage the least headroom.
# Rows with mismatch keep the three locked corners.
[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.98
temp = 85
params = {vrefp = 0.65, vrefn = 0.15, ibias = 10e-6}

# Every operating point of the extracted circuit needs gmin stepping, so the first plain Newton attempt is skipped.
# It cost about 1.4 s an operating point at tt, and the levels are the same.
[spice]
options = "noopiter"

[library]
cells = ["dac_array", "opamp"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "dac_array"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "static"
deck = "benches/static.sp"
post = "python3 -m scripts.post static"
minutes = 4

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 -m scripts.post settle"
minutes = 6

[[bench]]
name = "stability"
deck = "benches/stability.sp"
minutes = 2

[[bench]]
name = "noise"
deck = "benches/noise.sp"
minutes = 2

# The high-impedance leakage is picoamps to nanoamps at the cooler corners, which is right in uA.
[[bench]]
name = "power"
deck = "benches/power.sp"
as_printed = ["off_leakage_ua"]
minutes = 4

[[bench]]
name = "powerup"
deck = "benches/powerup.sp"
minutes = 4

[[bench]]
name = "function"
deck = "benches/function.sp"
post = "python3 -m scripts.post function"
minutes = 12

# Block runs on the extracted array and the op-amp, then the Verilog-A model over every code and a sine
[[bench]]
name = "model"
command = "python3 -m scripts.model_bench"
cell = ["dac_array", "opamp"]
minutes = 5

# The model against its own core run, beyond the specification's rows: absolute levels, the low range, the buffer's
# pole and slew as the compiled model plays them, and the spurs that the circuit adds to the ideal codes. The rows
# print with bounds of our own and share the model rows' runs.
[[spec]]
name = "model_levels"
figure = "model.level_error_lsb"
max = 0.5
unit = "LSB"
about = "largest |model - transistors| at the 44 walk codes, both ends of the low range among them, in high-range LSB, printed only"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "model_span_ratio"
figure = "model.span_ratio_error"
min = -1e-4
max = 1e-4
about = "model's span ratio less the transistors', a tenth of the span ratio's tolerance, printed only"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "model_tau"
figure = "model.tau_error_pct"
min = -5
max = 5
unit = "%"
about = "compiled model's time constant on the 31 mV step against the transistors', printed only"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "model_slew"
figure = "model.slew_error_pct"
min = -5
max = 5
unit = "%"
about = "compiled model's mean 20 % to 80 % slope of the full-scale steps against the transistors', printed only"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "sfdr_added"
figure = "model.sfdr_added_db"
min = 66
unit = "dB"
about = "fundamental against the largest harmonic that the model adds to the ideal held codes, worse range, printed only"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[bench]]
name = "logic"
command = "python3 -m scripts.logic"
no_corners = "dac_ctrl is simulated as RTL in Verilator and Icarus, where no process, supply or temperature applies"
minutes = 2

[[bench]]
name = "flow"
command = "python3 flow/run.py"
no_corners = "the flow times the slow and fast Liberty corners of the cell library itself"
minutes = 10

# Offset and gain error are not in the specification. These rows print them from the static bench's mismatch
# samples, with bounds of our own.
[[spec]]
name = "offset"
figure = "static.offset_mv"
min = -10
max = 10
unit = "mV"
about = "output at code 0, high range, against 2 VREFN, with mismatch, printed only"
stretch = true
samples = 10
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "gain_error"
figure = "static.gain_error_pct"
min = -0.5
max = 0.5
unit = "%"
about = "high-range span from code 0 to code 1023 against the ideal span, with mismatch, printed only"
stretch = true
samples = 10
corners = ["tt", "slow_cold", "fast_hot"]

# POWER-DOWN
# Rows of our own for the power-down mode, which the specification does not have. Reset means off, so the output
# is judged against vss until en's clock edge.
[[spec]]
name = "powerup_peak"
figure = "function.powerup_peak_mv"
max = 10
unit = "mV"
about = "peak of the output above vss from the start of the 10 us supply ramp, reset held, to en's clock edge"

[[spec]]
name = "powerup_ramps"
figure = "powerup.powerup_ramps_mv"
max = 10
unit = "mV"
about = "worst peak of the output above vss, reset held, every select 0, for supply ramps of 1 us and 10 us with the bias present from the start and arriving after the ramp"

# Supply conditions within the operating range, with bounds of our own
[[spec]]
name = "supply_step"
figure = "powerup.supply_step_lsb"
max = 50
unit = "LSB"
about = "largest excursion of the pin at code 1023 for a supply step to the other end of its range and back, 1 us edges, printed only"
stretch = true

[[spec]]
name = "psrr_1k"
figure = "noise.psrr_1k_db"
min = 60
unit = "dB"
about = "supply rejection at the pin at 1 kHz, code 512, printed only"
stretch = true

[[spec]]
name = "psrr_100k"
figure = "noise.psrr_100k_db"
min = 20
unit = "dB"
about = "supply rejection at the pin at 100 kHz, code 512, printed only"
stretch = true

[[spec]]
name = "wakeup"
figure = "function.wakeup_us"
max = 10
unit = "us"
about = "en's clock edge to within 0.5 LSB of the level of the code that it loads (1023, high range)"

[[spec]]
name = "wakeup_overshoot"
figure = "function.wakeup_overshoot_lsb"
max = 0.5
unit = "LSB"
about = "largest excursion past the code's level during the wake-up, in high-range LSB"

[[spec]]
name = "off_current"
figure = "power.off_current_ua"
max = 1
unit = "uA"
about = "current from vdd, vrefp and vrefn with on = 0, sum of magnitudes, from a transient"
corners = ["tt"]
reason = "the bound holds at the typical corner; the row below prints the other corners"

[[spec]]
name = "off_current_corners"
figure = "power.off_current_ua"
max = 1
unit = "uA"
about = "the same off current at every corner, printed only"
stretch = true

[[spec]]
name = "off_leakage"
figure = "power.off_leakage_ua"
max = 1
unit = "uA"
about = "current into the high-impedance pin driven to 0 V and to vdd, larger magnitude, from a transient"

[[spec]]
name = "hold_resistance"
figure = "power.hold_ohm"
max = 400
unit = "Ohm"
about = "resistance of the held pin to vss, 100 uA into it, printed only"
stretch = true

# The specification states power at typical only. This row prints the same figure at the other corners.
[[spec]]
name = "power_corners"
figure = "power.p_mw"
max = 0.6
unit = "mW"
about = "power at every corner, printed only"
stretch = true

# The Miller fault is aimed at the typical corner, so that it reruns one stability run and not four. phase_margin
# itself runs at every corner.
[[spec]]
name = "phase_margin_typical"
figure = "stability.pm_deg"
min = 55
unit = "deg"
about = "the same buffer loop gain at the typical corner"
corners = ["tt"]
reason = "the typical corner's share of phase_margin, which the Miller fault names"

[[fault]]
name = "miller_tenth"
patch = "tests/faults/miller_tenth.patch"
fails = "spec:phase_margin_typical"

[[fault]]
name = "ibias_pulldown"
patch = "tests/faults/ibias_pulldown.patch"
fails = "spec:off_current"

[[fault]]
name = "early_segment"
patch = "tests/faults/early_segment.patch"
fails = "spec:logic_bench"

# The short unit is aimed at one nominal model run. inl_high itself runs five samples at three corners.
[[spec]]
name = "inl_high_typical"
figure = "model.inl_high_lsb"
max = 1.0
unit = "LSB"
about = "endpoint-fit |INL| over all 1024 codes, high range, model, nominal run without mismatch"
corners = ["tt"]
reason = "a nominal run at the typical corner, beside inl_high with its mismatch samples at every locked corner"

[[fault]]
name = "short_unit"
patch = "tests/faults/short_unit.patch"
build = "make gds"
fails = "spec:inl_high_typical"
