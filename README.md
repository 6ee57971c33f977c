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

RESULTS_TABLE

## USE

The IP needs its references from sources of at most 1 Ohm each, because the array draws up to about 30 uA from
VREFP and a series resistance bends the transfer by about 0.02 LSB per ohm in the high range. The bias is 10 uA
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
