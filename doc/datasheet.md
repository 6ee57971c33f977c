# firth-ladder datasheet

firth-ladder is a 10-bit voltage-output DAC macro for general-purpose microcontrollers on SKY130. A segmented
res_high_po array sums 15 unary segments and a 6-bit R-2R ladder at one node, and a two-stage Miller buffer at a
gain of 2 drives the pin into 10 kOhm in parallel with 20 pF. A range bit selects a low range of half the span and
half the step. Every array unit is split into two matched halves, and in the low range one half of each active
unit is switched to VREFP and the other to VREFN, so the span ratio rests on resistor matching alone and no mid
reference exists. A small SystemVerilog controller registers the code, the range and the enable on the update clock,
and drives the 42 half selects and the buffer's on input.

```
 code[9:0] ─┐   ┌──────────┐ seg_a/b[15]  ┌──────────────────────┐ sum ┌────────┐
 low_range ─┼──►│ dac_ctrl │─────────────►│ dac_array            │────►│ buffer │──► out
 clk, rst_n ┤   │ (RTL)    │ bit_a/b[6]   │ 44 sw_half, 68 units │     │ gain 2 │   10 k || 20 p
 en ────────┘   └──────────┘──── on ─────────────────────────────────►└────────┘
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

en is registered with the code, and rst_n clears it, so reset means off. Off, every half sits on VREFN, the
references carry no current, and the buffer is switched off with its output held near vss by its own feedback
divider (40 kOhm). The 10 uA into ibias keeps flowing, to vss.

| Mode | rst_n | en at the last clk edge | Selects | Buffer | Output |
|---|---|---|---|---|---|
| reset | 0 | cleared | all 0 | off | near vss |
| off | 1 | 0 | all 0 | off | near vss |
| on | 1 | 1 | code and range | on | the code's level |

At power-up rst_n is held low while the supply ramps, so the output stays near vss. After reset, en = 1 at a clk
edge wakes the buffer, and the output rises to the level of the code loaded at that edge within the wake-up time.

## PORTS

| Port | Dir | Description |
|---|---|---|
| code[9:0] | in | DAC code, straight binary, sampled on the rising edge of clk |
| low_range | in | 1 selects the low range, sampled with the code |
| en | in | 1 turns the DAC on, sampled with the code; 0 turns it off |
| clk | in | update clock, 20 ns minimum period |
| rst_n | in | asynchronous reset, low active; the DAC is off while it is low and until en = 1 is clocked in |
| vrefp | in | upper reference, 0.65 V nominal |
| vrefn | in | lower reference, 0.15 V nominal |
| ibias | in | 10 uA bias current flowing into the pin |
| out | out | buffered output, near vss when off |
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

The references were simulated only at their nominal values. The characteristics below were simulated at four
corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high), fast_hot (ff, 1.98 V,
85 C, resistors and capacitors low) and fs_hot (fs, 1.98 V, 85 C). Eight more crossings of process, supply,
temperature and passives were run once outside CI, and every row was met there (README, "Crossed corners").

## ELECTRICAL CHARACTERISTICS

Every figure below comes from the CI run of commit 3344ff1 (`bash .ci/run` on a fresh clone, 2026-12-21), unless
its row names another run. Min and max are taken over the corners tt, slow_cold, fast_hot and fs_hot, or over the
three locked corners and their fixed-seed mismatch samples where the source says "mismatch" (10 samples a corner
for the static bench, 5 for the model bench). Typ is tt, and the mean of the tt samples for rows with mismatch.
"Extracted" is the Magic extraction of the drawn array with the op-amp's schematic, "schematic" the buffer alone,
and "model" the Verilog-A model with its parameters fitted by the model bench at the same corner and seed.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bit | | |
| INL, high range | largest magnitude, endpoint fit, all 1024 codes | 0.107 | 0.190 | 0.313 | LSB | at most 1.0 | model, mismatch |
| INL, low range | largest magnitude, endpoint fit, own LSB | 0.170 | 0.234 | 0.345 | LSB | at most 1.0 | model, mismatch |
| Smallest step | either range, own LSB | 0.801 | 0.861 | 0.917 | LSB | at least 0 | model, mismatch |
| DNL | largest magnitude at the 15 unary transitions and 6 binary carries, high range | 0.091 | 0.146 | 0.191 | LSB | at most 0.5 | extracted, mismatch |
| Span ratio | low-range span over high-range span | 0.49965 | 0.50002 | 0.50034 | | 0.499 to 0.501 | extracted, mismatch |
| Model against transistors | largest endpoint-fit INL difference at both codes of the 21 major transitions, same seed | 0.002 | 0.006 | 0.022 | LSB | at most 0.15 | model against extracted, mismatch |
| Offset | code 0, high range, against 2 VREFN | -6.03 | -0.25 | 2.24 | mV | none (own bound 10) | extracted, mismatch |
| Op-amp input offset sigma | 30 seeds of the op-amp in the buffer's feedback, tt (`make offset` at commit 0c2d347) | | 0.951 | | mV | none (own goal 0.7, not met) | schematic, mismatch |
| Gain error | high-range span against 2 (VREFP - VREFN) 1023/1024 | -0.055 | 0.004 | 0.051 | % | none (own bound 0.5) | extracted, mismatch |
| Settling | 0 to 1023 and back, high range, to 0.5 LSB from the clock edge | 0.707 | 0.846 | 0.974 | us | at most 2 | extracted |
| Range-change glitch | past the levels before and after, codes 512 and 1023 | 0.0014 | 0.0066 | 0.015 | LSB | at most 0.5 | extracted |
| Whole-circuit error | output against the ideal line, code walk in both ranges | 0.085 | 0.139 | 0.199 | LSB | at most 1 at tt, 2 at every corner | extracted |
| Phase margin | gain 2, 10 kOhm and 20 pF, worst of 0.3, 0.8 and 1.3 V out | 76.1 | 81.5 | 87.2 | deg | at least 55 | schematic |
| Open-loop gain | 0.3 V out, 8 kOhm total load | 87.6 | 98.4 | 100.0 | dB | none | schematic |
| Closed-loop time constant | 31 mV step at 0.8 V out | 84.7 | 96.7 | 111.0 | ns | none | block runs of the model bench, mismatch |
| Slew rate | 20 % to 80 % of a full-scale step, mean of both directions | 2.24 | 2.78 | 3.23 | V/us | none | block runs of the model bench, mismatch |
| Output noise density | 10 kHz, code 512, high range | 55.9 | 67.1 | 76.4 | nV/rtHz | at most 150 | extracted, .noise |
| Power | supply, references and bias, load removed, worst of six codes | 0.351 | 0.399 | 0.451 | mW | at most 0.6 at tt | extracted |
| Off current | vdd, vrefp and vrefn with on = 0 | 0.0004 | 0.0012 | 0.49 | uA | at most 1 at tt (own bound) | extracted |
| Power-up peak | output above vss, 10 us supply ramp with rst_n low, until en's edge | 2.26 | 2.26 | 3.73 | mV | at most 10 (own bound) | extracted |
| Wake-up time | en's clock edge to within 0.5 LSB of code 1023 | 1.74 | 2.05 | 2.39 | us | at most 10 (own bound) | extracted |
| Wake-up overshoot | past the code's level | 0 | 0.0003 | 0.0094 | LSB | at most 0.5 (own bound) | extracted |
| Reference current | largest of VREFP and VREFN over the held codes | 25.4 | 27.7 | 30.9 | uA | none | extracted, mismatch |
| Setup slack | clk at 20 ns, slow and fast Liberty corners, 5 % derate | | 7.29 | | ns | at least 0 | routed dac_ctrl |
| Hold slack | same | | 0.337 | | ns | at least 0 | routed dac_ctrl |
| Routing violations | DRC, antenna and unrouted nets | | 0 | | | 0 | routed dac_ctrl |

Off current is nearly all leakage of the output device from vdd, which is LVT for headroom, so it grows with
temperature and fast PMOS (169 nA at fast_hot, 493 nA at fs_hot).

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
  vss (power-up peak in the characteristics).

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
| out | out | buffer output |
| vss | supply | ground of the selects, on and out |

The ports are in this order, with the 42 selects first and on after the references, as on the top level. The model
has no vdd or ibias pin.

| Parameter | Default | Unit | Set from | Description |
|---|---|---|---|---|
| gp_HALF, gn_HALF | 6.25e-6 a segment half, 3.125e-6 a leg half | S | array patterns | conductance of each of the 42 halves with its switch, to vrefp when selected and to vrefn when not |
| g_series0 to g_series4 | 12.5e-6 | S | array patterns | ladder series elements, from lad0 up to sum |
| g_term | 6.25e-6 | S | array patterns | ladder termination to vrefn |
| r_refp, r_refn | 1e-3 | Ohm | not fitted | the array's own resistance to each reference pin |
| vth | 0.9 | V | vdd / 2 | threshold of the selects and of on |
| offset, gain, cubic, vmid | 0, 2, 0, 0.4 | V, V/V, 1/V^2, V | walk codes | out = offset + gain sum + cubic (sum - vmid)^3 |
| tau | 100e-9 | s | 31 mV step | closed-loop time constant |
| slew_rate | 2e6 | V/s | full-scale steps | rate of the tanh slew limiter |
| r_out | 1e-3 | Ohm | not fitted | output resistance when on |
| r_off | 40e3 | Ohm | not fitted | output to vss when off, the feedback divider |
| t_wake | 0 | s | wake-up | delay from on's rise to the start of the slew |

- The extracted array holds no wire resistance, so its own resistance to each reference pin is near zero, and the
  model keeps r_refp and r_refn at 1 mOhm. The source resistance of the references belongs to the circuit around
  the model. Every model deck feeds each reference through 1 Ohm, as the transistor benches do.
- The buffer's static transfer is fitted to the sum and out levels at the 44 walk codes. The fit
  is refused if any level lies more than 0.02 LSB from the cubic. The output resistance is not fitted: gain and
  offset are fitted with the bench's load of 10 kOhm in parallel with 20 pF, and hold for that load.
- The tanh limiter softens the knee, so the model slews more slowly than its card value. tau and slew_rate are
  therefore chosen so that the compiled model reproduces the core's 10 % to 90 % time of the 31 mV step at 0.8 V
  and its mean 20 % to 80 % slope of the full-scale steps both ways. At tt the card reads 3.20 V/us for a
  measured slope of 2.76 V/us (nominal tt run of the CI run named below).
- The core run holds the array patterns with on low, then 3 us with every select at 0, then raises on with code
  1023. t_wake is the time from on's rise to within 0.5 LSB of the final level, less the time that the model's own
  slew and pole take from 0 V, and never below zero.

The model is driven from dac_ctrl in ngspice through the subcircuit dac_ctrl_drive in benches/dac_ctrl_drive.inc.
Its outputs carry the model's port names, seg_a1 to bit_b5 and then on, each through 2 kOhm, and with on low every
select is 0. The card's vth must be half the vdd parameter, which sets the drive's high level.

The model bench compares the compiled model with the same run's transistor core. The rows below print only and
their bounds are our own. The figures are from the CI run of commit 3344ff1, over the three locked corners and
five mismatch samples each (extracted array, op-amp schematic).

| Row | Own bound | Worst figure | Corner |
|---|---|---|---|
| model_levels, largest level difference at the 44 walk codes | at most 0.5 LSB | 0.015 LSB (all: 0.004 to 0.015) | slow_cold, sample 3 |
| model_span_ratio, model less transistors | -1e-4 to 1e-4 | 1.7e-05 (all: -1.2e-05 to 1.7e-05) | fast_hot, sample 1 |
| model_tau, compiled model against the core | -5 to 5 % | -0.0047 % (all: -0.0047 to -0.0015) | tt, sample 3 |
| model_slew, compiled model against the core | -5 to 5 % | 0.0074 % (all: 0.0026 to 0.0074) | fast_hot, sample 3 |
| sfdr_added, worse range | at least 66 dB | 72.3 dB (all: 72.3 to 80.4) | fast_hot, sample 3 |

Ideal 10-bit codes of the specified sine, held for 5 us each, reach only 72.9 dB of SFDR, with the largest spur at
the 21st harmonic (scripts/model_bench.py, ideal_sfdr_db). The model's SFDR in the characteristics therefore
shows mostly the codes' quantization. The added SFDR compares each harmonic of the model's output with that of the
ideal held codes, scaled and delayed by the fundamental's gain and phase, and takes the fundamental against the
largest difference.

## DEPARTURES FROM THE SPECIFICATION'S WORDING

- The half switches are NMOS only, where the specification names transmission gates. A PMOS passing 0.65 V with
  its gate at ground carries under 1 % of the NMOS current even at fast_hot, so it would add only leakage and
  charge. The vrefp switch is a low-VT NMOS and the vrefn switch a standard NMOS 1.95 times narrower, which balances
  their on-resistances over the corners.
- rst_n and en are inputs that the specification does not list. Reset means off, so the output sits near vss
  until en = 1 is clocked in after reset.

## VERIFICATION

The configurations in signoff/ hold every row above that has a limit, and CI runs them on every landing. The CI run
of commit 3344ff1 ended in SIGNOFF PASS for both, in 1206 s on 8 cores. It included the five planted faults,
each caught:

| Fault | Caught by |
|---|---|
| a unit of segment 1 drawn 10 % short (layout and schematic) | inl_high_typical, 3.23 LSB |
| the Miller capacitor at a tenth of its value | phase_margin_typical, -22.5 deg at tt |
| the pull-down of the bias mirror's gate wired to the wrong net | off_current, 21.6 uA |
| a unit strapped to the neighbouring segment in the layout | LVS of the array |
| the decoder turning segment 8 on one code early | logic_bench, 50318 mismatches |

The plots were drawn from `make plots` at commit 07df230, whose circuits and benches are those of 3344ff1 (schematic
buffer, extracted array). The crossed corners, run once outside CI on release 1.0's op-amp, are in the README.
