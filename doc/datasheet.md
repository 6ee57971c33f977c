# firth-ladder datasheet

firth-ladder is a 10-bit voltage-output DAC macro for general-purpose microcontrollers on SKY130. A segmented
res_high_po array sums 15 unary segments and a 6-bit R-2R ladder at one node, and a two-stage Miller buffer at a
gain of 2 drives the pin into 10 kOhm in parallel with 20 pF. A range bit selects a low range of half the span and
half the step. Every array unit is split into two matched halves, and in the low range one half of each active
unit is switched to VREFP and the other to VREFN, so the span ratio rests on resistor matching alone and no mid
reference exists. A small SystemVerilog controller registers the code, the range, the enable and the off state of the pin on the
update clock, and drives the 42 half selects and the buffer's on and hiz inputs.

```
 code[9:0] ─┐   ┌──────────┐ seg_a/b[15]  ┌──────────────────────┐ sum ┌────────┐
 low_range ─┼──►│ dac_ctrl │─────────────►│ dac_array            │────►│ buffer │──► out
 clk, rst_n ┤   │ (RTL)    │ bit_a/b[6]   │ 44 sw_half, 68 units │     │ gain 2 │   10 k || 20 p
 en, hiz ───┘   └──────────┘── on, out_hiz ──────────────────────────►└────────┘
                                 vrefp, vrefn ┘                 ibias 10 uA ┘
```

## TRANSFER

Vout = 2 VREFN + 2 (VREFP - VREFN) code / 1024 in the high range, and Vout = 2 VREFN + (VREFP - VREFN) code / 1024
in the low range. With VREFN = 0.15 V and VREFP = 0.65 V:

| Range | low_range | Code 0 | Code 1023 | LSB |
|---|---|---|---|---|
| high | 0 | 0.300 V | 1.299 V | 0.977 mV |
| low | 1 | 0.300 V | 0.7995 V | 0.488 mV |

A new code and range take effect together on the rising edge of clk, because all 42 selects are registered.

## MODES

en and hiz are registered with the code, and rst_n clears both, so reset means off with the pin held. Off, every
half sits on VREFN, the references carry no current, and the buffer is switched off. The pin then has one of two
states. Held (hiz = 0), the buffer's output switch ties it to vss through about 200 Ohm. High impedance (hiz = 1),
that switch and the feedback divider are open, so the pin can be shared with an ADC input or a GPIO while the DAC
is off. The 10 uA into ibias keeps flowing, to vss.

| Mode | rst_n | en, hiz at the last clk edge | Selects | Buffer | Pin |
|---|---|---|---|---|---|
| reset | 0 | cleared | all 0 | off | held to vss |
| off, held | 1 | 0, 0 | all 0 | off | held to vss |
| off, high impedance | 1 | 0, 1 | all 0 | off | high impedance |
| on | 1 | 1, any | code and range | on | the code's level |

At power-up rst_n is held low while the supply ramps, so the pin stays held near vss. After reset, en = 1 at a clk
edge wakes the buffer, and the output rises to the level of the code loaded at that edge within the wake-up time.
These wake-up figures are for a wake-up from reset after power-up. A wake-up soon after a turn-off fails: the pin
overshoots the code's level by far more than 0.5 LSB before it settles.

## PORTS

| Port | Dir | Description |
|---|---|---|
| code[9:0] | in | DAC code, straight binary, sampled on the rising edge of clk |
| low_range | in | 1 selects the low range, sampled with the code |
| en | in | 1 turns the DAC on, sampled with the code; 0 turns it off |
| clk | in | update clock, 20 ns minimum period |
| rst_n | in | asynchronous reset, low active; the DAC is off with its pin held while it is low and until en = 1 is clocked in |
| hiz | in | 1 leaves the pin high impedance while off, 0 holds it to vss; sampled with the code, no effect while on |
| vrefp | in | upper reference, 0.65 V nominal |
| vrefn | in | lower reference, 0.15 V nominal |
| ibias | in | 10 uA bias current flowing into the pin |
| out | out | buffered output; off, held to vss or high impedance |
| vdd, vss | supply | 1.8 V core supply and ground |

## OPERATING CONDITIONS

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VREFP | | 0.65 | | V |
| VREFN | | 0.15 | | V |
| Source resistance of each reference | | | 1 | Ohm |
| Bias current into ibias | | 10 | | uA |
| Load | | 10 kOhm in parallel with 20 pF | | |
| Update clock period | 20 | | | ns |

- rst_n must be low, or en = 0 clocked in, whenever vdd is below 1.62 V. A dip of the supply below that with the
  DAC on saturates the loop, and on recovery the output device pulls the pin up with vdd, 141 to 253 LSB past its
  level for a dip to 1.3 V (design review of the power-down mode, R42). Steps within the operating range are
  characterised below.
- ibias must flow whenever en = 1. A bias lost for 60 us while on dips the pin by 75 to 96 LSB when it returns
  (same review, R43). Off, the bias may arrive before, with or after the supply.

The references were simulated only at their nominal values. The characteristics below were simulated at four
corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V,
85 C, resistors and capacitors low) and fs_hot (fs, 1.98 V, 85 C). Eight more crossings of process, supply,
temperature and passives were run once outside CI, and every row was met there (README, "Crossed corners").

## ELECTRICAL CHARACTERISTICS

The tables marked as generated are written by scripts/doc_tables.py (`make tables`) from the reports and run
folders of one CI run, named below. Min and max are taken over the corners tt, slow_cold, fast_hot and fs_hot, or
over the three locked corners and their fixed-seed mismatch samples where the source says "mismatch" (10 samples a
corner for the static bench, 5 for the model bench). Typ is tt, and the mean of the tt samples for rows with
mismatch. "Extracted" is the Magic extraction of the drawn array with the op-amp's schematic, "schematic" the buffer
alone, and "model" the Verilog-A model with its parameters fitted by the model bench at the same corner and seed.
A limit marked "own bound" is ours, not the specification's, and "none (own bound ...)" is printed and gates
nothing.

<!-- generated: run (scripts/doc_tables.py from the CI run; do not edit) -->
Every figure in the generated tables is from the CI run of commit b2d372b (`bash .ci/run` on a fresh clone beside ../shared, 2026-12-21, 2 cores, 1962 s from start to end, 34.6 CPU-minutes of user time). In it firth_ladder.toml ended in SIGNOFF PASS and dac_array.toml ended in SIGNOFF PASS.
<!-- end of generated: run -->

<!-- generated: characteristics (scripts/doc_tables.py from the CI run; do not edit) -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution |  |  | 10 |  | bit |  |  |
| INL, high range | largest magnitude, endpoint fit, all 1024 codes | 0.107 | 0.190 | 0.313 | LSB | at most 1 LSB | model, mismatch |
| INL, low range | largest magnitude, endpoint fit, own LSB | 0.171 | 0.234 | 0.345 | LSB | at most 1 LSB | model, mismatch |
| Smallest step | either range, own LSB | 0.801 | 0.861 | 0.917 | LSB | at least 0 LSB | model, mismatch |
| DNL | largest magnitude at the 15 unary transitions and 6 binary carries, high range | 0.0912 | 0.146 | 0.191 | LSB | at most 0.5 LSB | extracted, mismatch |
| Span ratio | low-range span over high-range span | 0.49965 | 0.50002 | 0.50034 |  | 0.499 to 0.501 | extracted, mismatch |
| Model against transistors | largest endpoint-fit INL difference at both codes of the 21 major transitions, same seed | 0.0020 | 0.0056 | 0.019 | LSB | at most 0.15 LSB | model against extracted, mismatch |
| Offset | code 0, high range, against 2 VREFN | -6.02 | -0.239 | 2.29 | mV | none (own bound -10 to 10 mV) | extracted, mismatch |
| Gain error | high-range span against 2 (VREFP - VREFN) 1023/1024 | -0.048 | 0.0068 | 0.067 | % | none (own bound -0.5 to 0.5 %) | extracted, mismatch |
| Settling | 0 to 1023 and back, high range, to 0.5 LSB from the clock edge | 0.743 | 0.898 | 1.02 | us | at most 2 us | extracted |
| Range-change glitch | past the levels before and after, codes 512 and 1023 | 0.0063 | 0.0088 | 0.010 | LSB | at most 0.5 LSB | extracted |
| Whole-circuit error | output against the ideal line, code walk in both ranges | 0.0849 | 0.139 | 0.202 | LSB | at most 1 LSB at tt, at most 2 LSB at every corner | extracted |
| Phase margin | gain 2, 10 kOhm and 20 pF, worst of 0.3, 0.8 and 1.3 V out | 78.7 | 86.0 | 93.0 | deg | at least 55 deg | schematic |
| Open-loop gain | 0.3 V out, 8 kOhm total load | 87.6 | 98.4 | 100 | dB | none | schematic |
| Closed-loop time constant | 31 mV step at 0.8 V out | 89.50 | 108.9 | 119.8 | ns | none | block runs of the model bench, mismatch |
| Slew rate | 20 % to 80 % of a full-scale step, mean of both directions | 2.20 | 2.76 | 3.20 | V/us | none | block runs of the model bench, mismatch |
| Output noise density | 10 kHz, code 512, high range | 55.9 | 67.1 | 76.4 | nV/rtHz | at most 150 nV/rtHz | extracted, .noise |
| Power | supply, references and bias, load removed, worst of six codes | 0.351 | 0.399 | 0.451 | mW | at most 0.6 mW at tt | extracted |
| Off current | vdd, vrefp and vrefn with on = 0 | 4.4e-04 | 0.0012 | 0.49 | uA | at most 1 uA (own bound) | extracted |
| Held resistance | off with hiz = 0, 100 uA into the pin | 171 | 201 | 239 | Ohm | none (own bound at most 400 Ohm) | extracted |
| High-impedance leakage | steady state, off with hiz = 1, pin driven to 0 V and to vdd, larger magnitude | 3.6e-05 | 5.3e-04 | 0.49 | uA | at most 1 uA (own bound) | extracted |
| Supply step | code 1023, supply to the other end of its range and back with 1 us edges | 16.5 | 16.5 | 39.3 | LSB | none (own bound at most 50 LSB) | extracted |
| Supply rejection, 1 kHz | supply to pin, code 512, high range | 54.3 | 65.4 | 66.6 | dB | none (own bound at least 60 dB, missed) | extracted |
| Supply rejection, 100 kHz | the same | 25.5 | 26.3 | 26.7 | dB | none (own bound at least 20 dB) | extracted |
| Power-up peak | output above vss, 10 us supply ramp with rst_n low, until en's edge | 0.480 | 0.528 | 1.45 | mV | at most 10 mV (own bound) | extracted |
| Power-up peak, fast ramps | rst_n low, every select 0, ramps of 1 us and 10 us, bias present from the start or arriving 200 ns after the ramp, worst of the four | 2.67 | 2.98 | 4.71 | mV | at most 10 mV (own bound) | extracted |
| Wake-up time | from reset after power-up, en's clock edge to within 0.5 LSB of code 1023 | 1.77 | 2.09 | 2.19 | us | at most 10 us (own bound) | extracted |
| Wake-up overshoot | from reset after power-up, past the code's level | 1.8e-06 | 8.0e-05 | 0.0059 | LSB | at most 0.5 LSB (own bound) | extracted |
| Reference current | largest of VREFP and VREFN over the held codes | 25.4 | 27.7 | 30.9 | uA | none | extracted, mismatch |
| Setup slack | clk at 20 ns, slow and fast Liberty corners, 5 % derate |  | 7.24 |  | ns | at least 0 ns | routed dac_ctrl |
| Hold slack | the same |  | 0.325 |  | ns | at least 0 ns | routed dac_ctrl |
| Routing violations | DRC, antenna and unrouted nets |  | 0 |  |  | at most 0 | routed dac_ctrl |
<!-- end of generated: characteristics -->

From other runs, outside CI:

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Source |
|---|---|---|---|---|---|---|---|
| Op-amp input offset sigma | 30 seeds of the op-amp in the buffer's feedback, tt | | 0.951 | | mV | `make offset` at commit 0c2d347, before the power-up hold and the feedback switches; own goal 0.7, not met | schematic, mismatch |
| Power-up peak, 1 ms ramp | rst_n low, every select 0, bias present or late, worse of the two | 0.040 | 0.053 | 2.98 | mV | hand run on the powerup deck of the CI run of commit fa6397c (README, "Rows of our own that gate") | extracted |

Off current is nearly all leakage of the output device from vdd, which is LVT for headroom, so it grows with
temperature and fast PMOS. The same leakage flows out of the high-impedance pin driven to 0 V. The supply step is
180 mV at tt (1.8 V to 1.62 V) and 360 mV at the other corners (to 1.62 V from 1.98 V, or to 1.98 V from 1.62 V at
slow_cold).

The pin while off, at each corner (power bench, extracted array; a negative current flows out of the pin):

<!-- generated: off_pin (scripts/doc_tables.py from the CI run; do not edit) -->
| Figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| Held resistance | 200.7 Ohm | 171.3 Ohm | 222.1 Ohm | 239.2 Ohm |
| Off current | 1.2 nA | 0.44 nA | 170 nA | 494 nA |
| High impedance, pin at 0 V, current into it | -0.53 nA | -0.019 nA | -144 nA | -491 nA |
| High impedance, pin at vdd, current into it | 0.13 nA | 0.036 nA | 8.8 nA | 1.1 nA |
| Held pin above vss | 1.1e-04 mV | 3.3e-06 mV | 0.032 mV | 0.12 mV |
<!-- end of generated: off_pin -->

The long sweep (doc/long_sweep.md, `make sweep` at commit d4876f5) walked every code of both ranges on the
extracted array and release 1.0's buffer at tt and slow_cold, samples 1 and 2. Its INL was 0.15 to 0.34 LSB in the
high range and 0.21 to 0.33 LSB in the low range, and it differed from the model's INL by at most 0.048 LSB at any
code. It was not run again on this release's op-amp.

## TYPICAL CURVES

![Whole circuit from power-up through the code walk](function_walk.png)

![INL and DNL of the model](model_transfer.png)

![Full-scale step](step_response.png)

![Loop gain](loop_gain.png)

![Output noise](noise_spectrum.png)

![Layout of the array](dac_array_layout.png)

Each plot names its run in its footnote. scripts/plots.py draws them (`make plots`), and scripts/layout_png.py the
layout (`make picture`).

## REFERENCES AND BIAS

- VREFP and VREFN carry a current that depends on the code. It is zero at code 0 of the high range and largest
  near mid-scale and at the top of the low range (see the characteristics). Each reference needs a source of at
  most 1 Ohm, because a series resistance bends the transfer by about 0.02 LSB per ohm in the high range and
  0.04 LSB per ohm in the low range, by analysis. Every transistor bench feeds each reference through 1 Ohm.
- The references were simulated only at 0.65 V and 0.15 V. The NMOS switches were sized for those levels, and the
  buffer's input pair holds 0.65 V at 1.62 V and -40 C.
- ibias takes 10 uA flowing into the pin. Every bias current of the buffer is mirrored from it, so the buffer
  needs no start-up circuit of its own. Off, the 10 uA flows to vss through the buffer's own switch.
- While the supply ramps with rst_n held low, the buffer is off and its output stays within a few millivolts of
  vss, for ramps of 1 us to 1 ms and with the bias present from the start or arriving after the ramp (power-up
  rows in the characteristics). The Miller capacitor is disconnected from the output device's gate while off, so a
  fast ramp cannot drag that gate down through the held pin.

## MODEL

model/firth_ladder.va is a Verilog-A model of the macro for OpenVAF, written in continuous time only (ddt, tanh
and exp). It solves the array as its conductance network, each half with its own conductance to VREFP when
selected and to VREFN when not, and passes the summing node through the buffer's static transfer, pole and slew.
The model bench fits every parameter from one transient of the transistor core at the same corner and mismatch
seed (extracted array, op-amp schematic), and writes them as a model card, model_card.inc, in its run folder.

| Port | Dir | Description |
|---|---|---|
| seg_a1 to seg_a15, seg_b1 to seg_b15 | in | segment half selects, 1 above vth |
| bit_a0 to bit_a5, bit_b0 to bit_b5 | in | ladder leg half selects, 1 above vth |
| vrefp, vrefn | in | references, which carry the array's current |
| on | in | buffer on above vth |
| hiz | in | while off, pin high impedance above vth, held below it |
| out | out | buffer output |
| vss | supply | ground of the selects, on, hiz and out |

The ports are in this order, with the 42 selects first and on and hiz after the references, as on the top level.
The model has no vdd or ibias pin.

| Parameter | Default | Unit | Set from | Description |
|---|---|---|---|---|
| gp_HALF, gn_HALF | 6.25e-6 a segment half, 3.125e-6 a leg half | S | array patterns | conductance of each of the 42 halves with its switch, to vrefp when selected and to vrefn when not |
| g_series0 to g_series4 | 12.5e-6 | S | array patterns | ladder series elements, from lad0 up to sum |
| g_term | 6.25e-6 | S | array patterns | ladder termination to vrefn |
| r_refp, r_refn | 1e-3 | Ohm | not fitted | the array's own resistance to each reference pin |
| vth | 0.9 | V | vdd / 2 | threshold of the selects, on and hiz |
| offset, gain, cubic, vmid | 0, 2, 0, 0.4 | V, V/V, 1/V^2, V | walk codes | out = offset + gain sum + cubic (sum - vmid)^3 |
| tau | 100e-9 | s | 31 mV step | closed-loop time constant |
| slew_rate | 2e6 | V/s | full-scale steps | rate of the tanh slew limiter |
| r_out | 1e-3 | Ohm | not fitted | output resistance when on |
| r_hold | 200 | Ohm | held pin | output to vss when off and held, the output switch beside the feedback divider |
| r_hiz | 1.8e6 | Ohm | not fitted | output to vss when off with hiz high, the leakage bound of 1 uA at 1.8 V as one resistance |
| t_wake | 0 | s | wake-up | delay from on's rise to the start of the slew, from reset after power-up; the model does not show the overshoot of a wake-up soon after a turn-off |

- The extracted array holds no wire resistance, so its own resistance to each reference pin is near zero, and the
  model keeps r_refp and r_refn at 1 mOhm. The source resistance of the references belongs to the circuit around
  the model. Every model deck feeds each reference through 1 Ohm, as the transistor benches do.
- The buffer's static transfer is fitted to the sum and out levels at the 44 walk codes. The fit
  is refused if any level lies more than 0.02 LSB from the cubic. The output resistance is not fitted: gain and
  offset are fitted with the bench's load of 10 kOhm in parallel with 20 pF, and hold for that load.
- The tanh limiter softens the knee, so the model slews more slowly than its card value. tau and slew_rate are
  therefore chosen so that the compiled model reproduces the core's 10 % to 90 % time of the 31 mV step at 0.8 V
  and its mean 20 % to 80 % slope of the full-scale steps both ways. The card's slew rate therefore lies above the
  measured slope (table below).
- The core run holds the array patterns with on low, then 3 us with every select at 0, then raises on with code
  1023. From 1 us to 2 us of that off hold, 100 uA flows into the held pin, and r_hold is the rise of the pin less
  the share of the 10 kOhm load. t_wake is the time from on's rise to within 0.5 LSB of the final level, less the time that the model's own
  slew and pole take from 0 V, and never below zero.

The model is driven from dac_ctrl in ngspice through the subcircuit dac_ctrl_drive in benches/dac_ctrl_drive.inc.
Its outputs carry the model's port names, seg_a1 to bit_b5 and then on, each through 2 kOhm, and then out_hiz,
which goes to the model's hiz. With on low every select is 0. The card's vth must be half the vdd parameter, which sets the drive's high level.

The model bench's fitted and printed figures, over the three locked corners and five mismatch samples each
(extracted array, op-amp schematic):

<!-- generated: model_fit (scripts/doc_tables.py from the CI run; do not edit) -->
| Fitted or printed | All samples | tt mean |
|---|---|---|
| buffer gain | 1.9990 to 2.0013 | 2.0005 |
| buffer offset at its output | -6.12 to 2.10 mV | -0.678 mV |
| closed-loop time constant | 89.50 to 119.8 ns | 108.9 ns |
| slew rate, 20 % to 80 % of both full-scale steps | 2.20 to 3.20 V/us | 2.76 V/us |
| slew rate of the card | 2.55 to 3.90 V/us | 3.48 V/us |
| wake-up, on's edge to within 0.5 LSB of code 1023 | 1.90 to 2.53 us | 2.21 us |
| wake-up delay of the card | 1.03 to 1.33 us | 1.19 us |
| held resistance, 100 uA into the held pin | 170.6 to 222.2 Ohm | 200.7 Ohm |
| largest reference current | 25.4 to 30.9 uA | 27.7 uA |
| buffer fit's largest residual | 8.6e-04 to 0.018 LSB | 0.0036 LSB |
| SFDR, high range | 72.4 to 73.0 dB | 72.7 dB |
| SFDR, low range | 72.1 to 73.4 dB | 72.8 dB |
<!-- end of generated: model_fit -->

The model bench compares the compiled model with the same run's transistor core. The first four rows below gate CI
and sfdr_added prints; all their bounds are our own.

<!-- generated: model_rows (scripts/doc_tables.py from the CI run; do not edit) -->
| Row | Own bound | Worst figure | Corner | From |
|---|---|---|---|---|
| model_levels | at most 0.5 LSB | 0.0157 LSB (all: 0.00397 to 0.0157) | slow_cold, sample 3 | model against extracted array, mismatch |
| model_span_ratio | -0.0001 to 0.0001 | 1.7e-05 (all: -1.3e-05 to 1.7e-05) | fast_hot, sample 1 | model against extracted array, mismatch |
| model_tau | -5 to 5 % | -0.00430 % (all: -0.00430 to -0.00110) | tt, sample 5 | model against extracted array, mismatch |
| model_slew | -5 to 5 % | 0.00678 % (all: 0.00292 to 0.00678) | fast_hot, sample 3 | model against extracted array, mismatch |
| sfdr_added | at least 66 dB | 72.3 dB (all: 72.3 to 80.4) | fast_hot, sample 3 | model, mismatch |
<!-- end of generated: model_rows -->

Ideal 10-bit codes of the specified sine, held for 5 us each, reach only 72.9 dB of SFDR, with the largest spur at
the 21st harmonic (scripts/model_bench.py, ideal_sfdr_db). The model's SFDR in the first table above therefore
shows mostly the codes' quantization. The added SFDR compares each harmonic of the model's output with that of the
ideal held codes, scaled and delayed by the fundamental's gain and phase, and takes the fundamental against the
largest difference.

## DEPARTURES FROM THE SPECIFICATION'S WORDING

- The half switches are NMOS only, where the specification names transmission gates. A PMOS passing 0.65 V with
  its gate at ground carries under 1 % of the NMOS current even at fast_hot, so it would add only leakage and
  charge. The vrefp switch is a low-VT NMOS and the vrefn switch a standard NMOS 1.95 times narrower, which balances
  their on-resistances over the corners.
- rst_n, en and hiz are inputs that the specification does not list. Reset means off with the pin held, so the
  output sits near vss until en = 1 is clocked in after reset.

## VERIFICATION

The configurations in signoff/ hold every row above that has a limit, and CI runs them on every landing, with the
planted faults below, each of which must be caught.

<!-- generated: faults (scripts/doc_tables.py from the CI run; do not edit) -->
| Fault | Planted | Caught by |
|---|---|---|
| ibias_pulldown | the pull-down of the bias mirror's gate wired to nsink in place of ibias | off_current, 22.5 uA at fs_hot |
| miller_tenth | the Miller capacitor at a tenth of its value | phase_margin_typical, -4.10 deg at tt |
| early_segment | the decoder turns segment 8 on one code early | logic_bench, 53567 at tt |
| short_unit | a unit of segment 1 drawn 10 % short, in the layout script and the schematic | inl_high_typical, 3.23 LSB at tt |
| strap_unit | a unit strapped to the neighbouring segment's x wire (signoff/dac_array.toml) | lvs of dac_array |
<!-- end of generated: faults -->

The plots were drawn from `make plots` at commit fd1ddac, whose circuits and benches are those of fa6397c (schematic
buffer, extracted array). The crossed corners, run once outside CI on release 1.0's op-amp, are in the README.
