# firth-ladder: corners and specification rows
# Locked. The project copies this file unchanged to signoff/firth_ladder.limits.toml
# and includes it from signoff/firth_ladder.toml, which adds cells, benches and faults.

kind = "models"
kit = "sky130"

[models]
no_liberty = "firth-ladder is an analog DAC macro with no Liberty view; its [[spec]] rows judge transistor-level benches and the Verilog-A model"

# CORNERS
# References and bias are the bench's; they are corner params so that every deck reads them the same way.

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

# STATIC LINEARITY, TRANSISTORS WITH MISMATCH

[[spec]]
name = "dnl"
figure = "static.dnl_lsb"
max = 0.5
unit = "LSB"
about = "largest |DNL| at the 15 unary transitions and 6 binary carries, high range, with mismatch"
samples = 10
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "span_ratio"
figure = "static.span_ratio"
min = 0.499
max = 0.501
about = "low-range span over high-range span, each from code 0 to code 1023, with mismatch"
samples = 10
corners = ["tt", "slow_cold", "fast_hot"]

# MODEL: INL OVER ALL CODES, MONOTONICITY, AGREEMENT WITH THE TRANSISTORS

[[spec]]
name = "inl_high"
figure = "model.inl_high_lsb"
max = 1.0
unit = "LSB"
about = "endpoint-fit |INL| over all 1024 codes, high range, model, with mismatch"
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "inl_low"
figure = "model.inl_low_lsb"
max = 1.0
unit = "LSB"
about = "endpoint-fit |INL| over all 1024 codes, low range in its own LSB, model, with mismatch"
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "monotonic"
figure = "model.step_min_lsb"
min = 0.0
unit = "LSB"
about = "smallest step between adjacent codes in either range, model, with mismatch"
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "model_match"
figure = "model.match_lsb"
max = 0.15
unit = "LSB"
about = "model against transistors, same seed: largest endpoint-fit INL difference at both codes of the 21 major transitions"
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "inl_high_stretch"
figure = "model.inl_high_lsb"
max = 0.5
unit = "LSB"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "inl_low_stretch"
figure = "model.inl_low_lsb"
max = 0.5
unit = "LSB"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "sfdr_stretch"
figure = "model.sfdr_db"
min = 66
unit = "dB"
about = "full-scale 1 kHz sine updated at 200 kS/s, worse of the two ranges, model"
stretch = true
samples = 5
corners = ["tt", "slow_cold", "fast_hot"]

# DYNAMICS, NOISE, POWER, TRANSISTORS

[[spec]]
name = "settling"
figure = "settle.t_settle_us"
max = 2.0
unit = "us"
about = "0 to 1023 and 1023 to 0 in the high range, from the update clock edge to within 0.5 LSB"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 55
unit = "deg"
about = "buffer loop gain at gain 2 with 10 kOhm and 20 pF, worst of outputs 0.3, 0.8 and 1.3 V"

[[spec]]
name = "noise"
figure = "noise.vn_10k_nv"
max = 150
unit = "nV/rtHz"
about = "output noise density at 10 kHz, code 512, high range, from .noise"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 0.6
unit = "mW"
about = "power delivered by the supply, reference and bias sources, 10 kOhm load removed, worst of codes 0, 512 and 1023 in both ranges"
corners = ["tt"]
reason = "the specification states power at the typical corner only"

# WHOLE CIRCUIT: LOGIC IN CO-SIMULATION, EVERY ANALOG BLOCK AS TRANSISTORS

[[spec]]
name = "function_typical"
figure = "function.error_lsb"
max = 1.0
unit = "LSB"
about = "whole circuit from power-up and reset through a code walk in both ranges: largest |output - ideal| in high-range LSB"
corners = ["tt"]
reason = "the typical row holds the whole circuit to the ideal transfer; the every-corner row holds it more loosely"

[[spec]]
name = "function"
figure = "function.error_lsb"
max = 2.0
unit = "LSB"
about = "the same whole-circuit walk at every corner"

[[spec]]
name = "range_glitch"
figure = "function.glitch_lsb"
max = 0.5
unit = "LSB"
about = "largest excursion past the levels before and after a range change, in high-range LSB"

# LOGIC AND ITS FLOW

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "mismatches of the self-checking logic bench against its reference model"
corners = ["tt"]
reason = "the logic bench is a digital simulation with no analog corner; timing corners are the flow's"

[[spec]]
name = "logic_reset"
figure = "logic.unknowns"
max = 0
about = "unknown output bits after reset in Icarus"
corners = ["tt"]
reason = "the reset test is a digital simulation with no analog corner"

[[spec]]
name = "flow_violations"
figure = "flow.violations"
max = 0
about = "routing DRC, antenna and unrouted-net violations of the stock OpenROAD flow on sky130hd"
corners = ["tt"]
reason = "the flow is run once; its own slow and fast Liberty corners are judged by the slack rows"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack at the slow and fast Liberty corners with a 5% derate, 20 ns update clock"
corners = ["tt"]
reason = "the flow script times the slow and fast Liberty corners itself"

[[spec]]
name = "hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "worst hold slack at the slow and fast Liberty corners with a 5% derate"
corners = ["tt"]
reason = "the flow script times the slow and fast Liberty corners itself"
