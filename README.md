# firth-ladder

firth-ladder is a 10-bit voltage-output DAC for general-purpose microcontrollers on SKY130. A segmented
res_high_po array sums 15 unary segments and a 6-bit R-2R ladder at one node, and a two-stage Miller buffer at a
gain of 2 drives the pin into 10 kOhm in parallel with 20 pF. A range bit halves both the span and the step without
a mid reference. Each array unit is split into two matched halves, and in the low range one half of every active
unit goes to VREFP and the other to VREFN, the split-half switching of Class-G switched-capacitor power amplifiers
("Efficiency and Linearity Enhancement Techniques for Switched-Capacitor Power Amplifiers and Transmitters",
section 2.7.1) carried over to a resistive summing node. The low-range span is then half the high-range span by
resistor matching alone. A small SystemVerilog controller registers the code and drives the 42 switch selects.

```
 code[9:0] ─┐   ┌──────────┐ seg_a/b[15]  ┌──────────────────────┐ sum ┌────────┐
 low_range ─┼──►│ dac_ctrl │─────────────►│ dac_array            │────►│ buffer │──► out
 clk, rst_n ┘   │ (RTL)    │ bit_a/b[6]   │ 44 sw_half, 68 units │     │ gain 2 │   10 k || 20 p
                └──────────┘              └──────────────────────┘     └────────┘
                                 vrefp, vrefn ┘                 ibias 10 uA ┘
```

The output is Vout = 2 VREFN + 2 (VREFP - VREFN) code / 1024 in the high range, and half the second term in the
low range. With VREFN = 0.15 V and VREFP = 0.65 V that is 0.3 V to 1.299 V (LSB 0.977 mV) and 0.3 V to 0.7995 V
(LSB 0.488 mV).

## RESULTS

Every figure below is from the CI run of commit b0e413b (`bash .ci/run` on a fresh clone, 2026-12-20, 8 cores,
about 16 minutes), and the CI run of commit 14a3cfe gave the same figures. They are simulated on the schematic: transistor-level SPICE of every block with estimated wire loads, the
controller in co-simulation where the bench runs it. Nothing is drawn or extracted yet, and the model does not exist
yet. Rows with mismatch ran 10 fixed-seed samples at each corner.

| Row | Limit | Worst figure | Corner | From |
|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.206 LSB | fast_hot, sample 5 | schematic, mismatch |
| span_ratio | 0.499 to 0.501 | 0.49962 (all: 0.49962 to 0.50027) | slow_cold, sample 7 | schematic, mismatch |
| settling | at most 2 us | 0.993 us | slow_cold | schematic |
| phase_margin | at least 55 deg | 77.1 deg (0.3 V out) | fast_hot | schematic |
| noise | at most 150 nV/rtHz | 95.7 nV/rtHz | fast_hot | schematic |
| power | at most 0.6 mW | 0.395 mW | tt | schematic |
| function_typical | at most 1 LSB | 0.115 LSB | tt | schematic |
| function | at most 2 LSB | 0.673 LSB (code 1023, high range) | fast_hot | schematic |
| range_glitch | at most 0.5 LSB | 0.011 LSB | slow_cold | schematic |
| inl_high, inl_low, monotonic, model_match | see the specification | not measured | | model, not built yet |
| logic_bench, logic_reset | 0 | not measured | | logic bench, not built yet |
| flow_violations, setup_slack, hold_slack | 0 violations, slack at least 0 | not measured | | flow, not built yet |
| inl_high_stretch, inl_low_stretch, sfdr_stretch | stretch | not measured | | model, not built yet |

Power is specified at typical only. The same bench printed 0.349 mW at slow_cold and 0.445 mW at fast_hot in that
run. The stability bench of that run also printed an open-loop gain of at least 80.7 dB (fast_hot, 0.3 V out) and
no overshoot above 0.0001 mV on 250 mV steps at 0.3, 0.8 and 1.3 V at any corner.

The open items, with their reasons, are in signoff/pending, which CI prints.

### Notes on the figures

- The poly resistors make noise in .noise. A run of the noise bench by hand at tt (schematic, code 512), with
  ngspice's per-device summary switched on, gave 18.2 nV/rtHz at 10 kHz from the array's resistors and
  25.8 nV/rtHz from the feedback resistors, of 84.0 nV/rtHz in all.
- The op-amp's random offset is not held by any row, because DNL and the span ratio cancel it and the function
  rows run without mismatch. Eight mismatch runs of the buffer alone at tt, by hand, gave 0.3 to 3.2 mV at the input
  (sigma about 1.6 mV, about 3 LSB at the output), almost all of it from the low-VT input pair.
- The switches are NMOS only, not transmission gates. A PMOS passing 0.65 V with its gate at ground carries under
  1 % of the NMOS current even at fast_hot, so it would add only leakage and charge. doc/design_review.rst lists this
  and the other changes to the plan.
- Run times in that CI run, one ngspice thread each: static 30 runs of 169 s on average (230 s at most, against a
  budget of 30 s), function 197 s at most, settle 80 s, power 65 s, stability 12 s, noise 8 s. That is about 100
  CPU-minutes, so about 50 minutes on 2 cores.

## USE

The IP needs its references from sources of at most 1 Ohm each. The array draws a code-dependent current from
VREFP (up to 31.8 uA at fast_hot, code 1023 in the low range, in a hand run of the array's schematic), and by
analysis a series resistance bends the transfer by about 0.02 LSB per ohm in the high range. The bias is 10 uA
flowing into the ibias pin. The output powers up at code 0 (0.3 V) while rst_n is held low.

| Port | Dir | Description |
|---|---|---|
| code[9:0] | in | DAC code, straight binary, sampled on the rising edge of clk |
| low_range | in | 1 selects the low range, sampled with the code |
| clk | in | update clock, 20 ns minimum period |
| rst_n | in | asynchronous reset, low active, output to code 0 |
| vrefp, vrefn | in | references, 0.65 V and 0.15 V nominal |
| ibias | in | 10 uA bias current into the pin |
| out | out | buffered output, 10 kOhm to ground in parallel with 20 pF |
| vdd, vss | supply | 1.8 V +-10 %, -40 to 85 C |

## BUILD AND TEST

The project needs ngspice 45 with its vlnggen script, Verilator, Yosys with read_slang, the sky130A PDK in
$PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending.

Two commands do all the set-up on a fresh machine (the Python packages and the co-simulation library, built from
the RTL by Verilator):

| Command | What it runs |
|---|---|
| `make function` | the main job: the whole circuit at the typical corner, from power-up through the code walk |
| `make test` | the tests: pytest, then `signoff run signoff/firth_ladder.toml`, then the open items |

CI runs `bash .ci/run`, which installs what is missing and calls `make test`. One bench at one corner runs with
`signoff sim signoff/firth_ladder.toml BENCH --corner tt` (add `--samples 0` to skip mismatch).

## LAYOUT OF THE PROJECT

| Path | Contents |
|---|---|
| spice/ | sw_half, dac_array, opamp, buffer and the firth_ladder top level, one block a file |
| rtl/ | dac_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks of the benches, the controller drive and the generated stimulus |
| scripts/ | measurements that the benches' post steps run, and the stimulus generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest cases and planted faults |
| doc/ | design review table and design failure notes |
