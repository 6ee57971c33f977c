# firth-ladder datasheet

firth-ladder is a 10-bit voltage-output DAC macro for general-purpose microcontrollers on SKY130. A segmented
res_high_po array sums 15 unary segments and a 6-bit R-2R ladder at one node, and a two-stage Miller buffer at a
gain of 2 drives the pin into 10 kOhm in parallel with 20 pF. A range bit selects a low range of half the span and
half the step. Every array unit is split into two matched halves, and in the low range one half of each active
unit is switched to VREFP and the other to VREFN, so the span ratio rests on resistor matching alone and no mid
reference exists. A small SystemVerilog controller registers the code on the update clock and drives the 42 half
selects.

```
 code[9:0] ─┐   ┌──────────┐ seg_a/b[15]  ┌──────────────────────┐ sum ┌────────┐
 low_range ─┼──►│ dac_ctrl │─────────────►│ dac_array            │────►│ buffer │──► out
 clk, rst_n ┘   │ (RTL)    │ bit_a/b[6]   │ 44 sw_half, 68 units │     │ gain 2 │   10 k || 20 p
                └──────────┘              └──────────────────────┘     └────────┘
                                 vrefp, vrefn ┘                 ibias 10 uA ┘
```

## TRANSFER

Vout = 2 VREFN + 2 (VREFP - VREFN) code / 1024 in the high range, and Vout = 2 VREFN + (VREFP - VREFN) code / 1024
in the low range. With VREFN = 0.15 V and VREFP = 0.65 V:

| Range | low_range | Code 0 | Code 1023 | LSB |
|---|---|---|---|---|
| high | 0 | 0.300 V | 1.299 V | 0.977 mV |
| low | 1 | 0.300 V | 0.7995 V | 0.488 mV |

A new code and range take effect together on the rising edge of clk, because all 42 selects are registered. rst_n
clears the register at once, which puts every half on VREFN and the output at code 0.

## PORTS

| Port | Dir | Description |
|---|---|---|
| code[9:0] | in | DAC code, straight binary, sampled on the rising edge of clk |
| low_range | in | 1 selects the low range, sampled with the code |
| clk | in | update clock, 20 ns minimum period |
| rst_n | in | asynchronous reset, low active, output to code 0 |
| vrefp | in | upper reference, 0.65 V nominal |
| vrefn | in | lower reference, 0.15 V nominal |
| ibias | in | 10 uA bias current flowing into the pin |
| out | out | buffered output |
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

Every figure below comes from the CI run of commit b8128a2 (`bash .ci/run` on a fresh clone, 2026-12-20), unless
its row names another run. Min and max are taken over the corners tt, slow_cold, fast_hot and fs_hot, or over the
three locked corners and their fixed-seed mismatch samples where the source says "mismatch" (10 samples a corner
for the static bench, 5 for the model bench). Typ is tt, and the mean of the tt samples for rows with mismatch.
"Extracted" is the Magic extraction of the drawn array with the op-amp's schematic, "schematic" the buffer alone,
and "model" the Verilog-A model with its parameters fitted by the model bench at the same corner and seed.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bit | | |
| INL, high range | largest magnitude, endpoint fit, all 1024 codes | 0.118 | 0.193 | 0.319 | LSB | at most 1.0 | model, mismatch |
| INL, low range | largest magnitude, endpoint fit, own LSB | 0.168 | 0.237 | 0.345 | LSB | at most 1.0 | model, mismatch |
| Smallest step | either range, own LSB | 0.801 | 0.861 | 0.921 | LSB | at least 0 | model, mismatch |
| DNL | largest magnitude at the 15 unary transitions and 6 binary carries, high range | 0.090 | 0.146 | 0.192 | LSB | at most 0.5 | extracted, mismatch |
| Span ratio | low-range span over high-range span | 0.49964 | 0.50002 | 0.50033 | | 0.499 to 0.501 | extracted, mismatch |
| Model against transistors | endpoint-fit INL at both codes of the 21 major transitions | 0.010 | 0.013 | 0.021 | LSB | at most 0.15 | model and extracted, mismatch |
| SFDR | 1 kHz full-scale sine at 200 kS/s, worse range, up to 100 kHz | 72.1 | 72.5 | 72.7 | dB | at least 66 (stretch) | model, mismatch |
| Offset | code 0, high range, against 2 VREFN | -12.5 | -1.3 | 3.4 | mV | none (own bound 10) | extracted, mismatch |
| Gain error | high-range span against 2 (VREFP - VREFN) 1023/1024 | -0.067 | -0.011 | 0.047 | % | none (own bound 0.5) | extracted, mismatch |
| Settling | 0 to 1023 and back, high range, to 0.5 LSB from the clock edge | 0.780 | 0.887 | 0.979 | us | at most 2 | extracted |
| Range-change glitch | past the levels before and after, codes 512 and 1023 | 0.0007 | 0.0055 | 0.016 | LSB | at most 0.5 | extracted |
| Whole-circuit error | output against the ideal line, code walk in both ranges | 0.123 | 0.167 | 0.227 | LSB | at most 1 at tt, 2 at every corner | extracted |
| Phase margin | gain 2, 10 kOhm and 20 pF, worst of 0.3, 0.8 and 1.3 V out | 78.5 | 83.4 | 88.8 | deg | at least 55 | schematic |
| Open-loop gain | 0.3 V out, 8 kOhm total load | 87.1 | 96.5 | 97.5 | dB | none | schematic |
| Closed-loop time constant | 31 mV step at 0.8 V out | 91 | 110 | 116 | ns | none | block runs of the model bench, mismatch |
| Slew rate | 20 % to 80 % of a full-scale step, mean of both directions | 2.21 | 2.55 | 2.90 | V/us | none | block runs of the model bench, mismatch |
| Output noise density | 10 kHz, code 512, high range | 71.2 | 83.0 | 92.5 | nV/rtHz | at most 150 | extracted, .noise |
| Power | supply, references and bias, load removed, worst of six codes | 0.349 | 0.396 | 0.445 | mW | at most 0.6 at tt | extracted |
| Reference current | largest of VREFP and VREFN over the held codes | 25.4 | 27.7 | 30.9 | uA | none | extracted, mismatch |
| Power-up excursion | above the reset level, 10 us supply ramp with rst_n low | 135 | 181 | 276 | mV | none (own goal 50) | extracted |
| Setup slack | clk at 20 ns, slow and fast Liberty corners, 5 % derate | | 7.37 | | ns | at least 0 | routed dac_ctrl |
| Hold slack | same | | 0.268 | | ns | at least 0 | routed dac_ctrl |
| Routing violations | DRC, antenna and unrouted nets | | 0 | | | 0 | routed dac_ctrl |

The offset exceeds our own bound of 10 mV in one of the ten samples (sample 8, -12.5 mV at each corner), whose
input pair draws 4.9 mV of threshold difference. Thirty seeds of the op-amp alone, run by hand at tt, gave an input
offset sigma of 1.42 mV, about 2.8 mV at the output, so sample 8 sits about 4 sigma out.

The long sweep (doc/long_sweep.md, `make sweep` at commit d4876f5) walked every code of both ranges on the
extracted array and buffer at tt and slow_cold, samples 1 and 2. Its INL was 0.15 to 0.34 LSB in the high range and
0.21 to 0.33 LSB in the low range, and it differed from the model's INL by at most 0.048 LSB at any code.

## TYPICAL CURVES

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
  needs no start-up circuit of its own.
- While the supply ramps with rst_n held low, the output rises above its reset level before it settles at 0.3 V
  (power-up excursion in the characteristics). A load that must never see more than 0.3 V at power-up needs its
  own switch until the supply is up.

## DEPARTURES FROM THE SPECIFICATION'S WORDING

- The half switches are NMOS only, where the specification names transmission gates. A PMOS passing 0.65 V with
  its gate at ground carries under 1 % of the NMOS current even at fast_hot, so it would add only leakage and
  charge. The vrefp switch is a low-VT NMOS and the vrefn switch a standard NMOS 1.95 times narrower, which balances
  their on-resistances over the corners.
- rst_n is an input that the specification does not list. It sets the output to code 0 at power-up.

## VERIFICATION

The configurations in signoff/ hold every row above that has a limit, and CI runs them on every landing. The CI run
of commit b8128a2 ended in SIGNOFF PASS for both, in 1432 s on 8 cores, and the runs of commits 9f5dbe3 and a32c14b
gave the same figures. Both included the four planted faults, each caught:

| Fault | Caught by |
|---|---|
| a unit of segment 1 drawn 10 % short (layout and schematic) | inl_high, 3.11 to 3.32 LSB |
| the Miller capacitor at a tenth of its value | phase_margin, -7.2 to 1.3 deg |
| a unit strapped to the neighbouring segment in the layout | LVS of the array |
| the decoder turning segment 8 on one code early | logic_bench, 64775 mismatches |

The plots were drawn from `make plots` at commit aec0ea2. The crossed corners, run once outside CI, are in the
README.
