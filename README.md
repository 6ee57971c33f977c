# firth-ladder

firth-ladder is a 10-bit voltage-output DAC for general-purpose microcontrollers on SKY130. A segmented
res_high_po array sums 15 unary segments and a 6-bit R-2R ladder at one node, and a two-stage Miller buffer at a
gain of 2 drives the pin into 10 kOhm in parallel with 20 pF. A range bit halves both the span and the step without
a mid reference. Each array unit is split into two matched halves, and in the low range one half of every active
unit goes to VREFP and the other to VREFN, the split-half switching of Class-G switched-capacitor power amplifiers
("Efficiency and Linearity Enhancement Techniques for Switched-Capacitor Power Amplifiers and Transmitters",
section 2.7.1) carried over to a resistive summing node. The low-range span is then half the high-range span by
resistor matching alone. A small SystemVerilog controller registers the code and drives the 42 switch selects. An
enable input, registered with the code and cleared by reset, switches the buffer off with every half on VREFN. Off,
the DAC draws under 1 uA at every corner, and its pin is either held to vss through the buffer's output switch or,
with the hiz input, left high impedance for a shared pin. With reset held the pin stays within 10 mV of
vss while the supply ramps in 1 us to 1 ms, whether the bias is present from the start or arrives after the ramp.

```
 code[9:0] ─┐   ┌──────────┐ seg_a/b[15]  ┌──────────────────────┐ sum ┌────────┐
 low_range ─┼──►│ dac_ctrl │─────────────►│ dac_array            │────►│ buffer │──► out
 clk, rst_n ┤   │ (RTL)    │ bit_a/b[6]   │ 44 sw_half, 68 units │     │ gain 2 │   10 k || 20 p
 en, hiz ───┘   └──────────┘── on, out_hiz ──────────────────────────►└────────┘
                                 vrefp, vrefn ┘                 ibias 10 uA ┘
```

The output is Vout = 2 VREFN + 2 (VREFP - VREFN) code / 1024 in the high range, and half the second term in the
low range. With VREFN = 0.15 V and VREFP = 0.65 V that is 0.3 V to 1.299 V (LSB 0.977 mV) and 0.3 V to 0.7995 V
(LSB 0.488 mV).

## RESULTS

The tables marked as generated in this section and in doc/datasheet.md are written by scripts/doc_tables.py
(`make tables`) from the reports and run folders of one CI run, which the first of them names, so no figure in them
is typed by hand. A figure from another run is given in the prose or in a table of its own, with the run named.

The array is drawn: every whole-circuit bench and the model bench simulate the Magic extraction of
build/gds/dac_array.gds (capacitance only) with the op-amp's schematic, marked "extracted array". The stability
bench runs the buffer alone, so its figures are schematic. signoff's own table calls these rows "on the schematic",
because the op-amp is not drawn. Rows with mismatch ran fixed-seed samples at each locked corner (10 for the static
bench, 5 for the model bench), and the other rows ran at the four corners tt, slow_cold, fast_hot and fs_hot (fs at
1.98 V and 85 C). doc/datasheet.md gives min, typical and max of each.

<!-- generated: run (scripts/doc_tables.py from the CI run; do not edit) -->
Every figure in the generated tables is from the CI run of commit b2d372b (`bash .ci/run` on a fresh clone beside ../shared, 2026-12-21, 2 cores, 1962 s from start to end, 34.6 CPU-minutes of user time). In it firth_ladder.toml ended in SIGNOFF PASS and dac_array.toml ended in SIGNOFF PASS.
<!-- end of generated: run -->

The specification's rows, its stretch rows last:

<!-- generated: spec_rows (scripts/doc_tables.py from the CI run; do not edit) -->
| Row | Limit | Worst figure | Corner | From |
|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.191 LSB (all: 0.0912 to 0.191) | slow_cold, sample 10 | extracted array, mismatch |
| span_ratio | 0.499 to 0.501 | 0.49965 (all: 0.49965 to 0.50034) | slow_cold, sample 6 | extracted array, mismatch |
| inl_high | at most 1 LSB | 0.313 LSB (all: 0.107 to 0.313) | slow_cold, sample 2 | model, mismatch |
| inl_low | at most 1 LSB | 0.345 LSB (all: 0.171 to 0.345) | fast_hot, sample 3 | model, mismatch |
| monotonic | at least 0 LSB | 0.801 LSB (all: 0.801 to 0.917) | fast_hot, sample 3 | model, mismatch |
| model_match | at most 0.15 LSB | 0.0191 LSB (all: 0.00199 to 0.0191) | fast_hot, sample 1 | model against extracted array, mismatch |
| settling | at most 2 us | 1.02 us (all: 0.743 to 1.02) | slow_cold | extracted array |
| phase_margin | at least 55 deg | 78.7 deg (all: 78.7 to 93.0) | fast_hot | schematic |
| noise | at most 150 nV/rtHz | 76.4 nV/rtHz (all: 55.9 to 76.4) | fast_hot | extracted array |
| power | at most 0.6 mW | 0.399 mW | tt | extracted array |
| function_typical | at most 1 LSB | 0.139 LSB | tt | extracted array |
| function | at most 2 LSB | 0.202 LSB (all: 0.0849 to 0.202) | fast_hot | extracted array |
| range_glitch | at most 0.5 LSB | 0.0104 LSB (all: 0.00630 to 0.0104) | fast_hot | extracted array |
| logic_bench | at most 0 | 0 | tt | RTL bench |
| logic_reset | at most 0 | 0 | tt | RTL bench |
| flow_violations | at most 0 | 0 | tt | routed dac_ctrl |
| setup_slack | at least 0 ns | 7.236 ns | tt | routed dac_ctrl |
| hold_slack | at least 0 ns | 0.325 ns | tt | routed dac_ctrl |
| inl_high_stretch | at most 0.5 LSB | 0.313 LSB (all: 0.107 to 0.313) | slow_cold, sample 2 | model, mismatch |
| inl_low_stretch | at most 0.5 LSB | 0.345 LSB (all: 0.171 to 0.345) | fast_hot, sample 3 | model, mismatch |
| sfdr_stretch | at least 66 dB | 72.1 dB (all: 72.1 to 72.8) | fast_hot, sample 3 | model, mismatch |
<!-- end of generated: spec_rows -->

### Rows of our own that gate

These rows are our own, not the specification's, and gate CI like its rows: the power-down mode, the model against
its own core run, and the typical-corner shares that two planted faults name.

The function bench ramps the supply over 10 us with rst_n low, releases reset at 11.9 us, raises en at the clock
edge of 15 us with code 1023 of the high range, and reads that code 12.3 us later. The powerup bench holds reset
(on and hiz low, every select 0) and ramps the supply over 1 us and over 10 us, each with the 10 uA present from
t = 0 and arriving 200 ns after the ramp. The power bench holds every select at 0 with on low, as the controller
does when off, for a 4 us transient after its operating point, and from 3 us drives 100 uA into the held pin. It
then drives the high-impedance pin to 0 V and to vdd, each from its own operating point. off_current gates at every
corner, where it gated at tt alone and printed the others before: an output device three times wider read 1.48 uA
at fs_hot and passed (design review of the power-down mode, R45).

The model bench's rows model_levels, model_span_ratio, model_tau and model_slew compare the compiled model's
levels, span ratio, time constant and slope with the transistor core of the same run. They gate, because a card
written at twice the fitted gain with the offset's sign flipped passed every row of the specification (same review,
R44). tests/test_model.py takes parameters fitted from a synthetic core run through the bench's card writing and
the compiled deck to the levels.

<!-- generated: own_rows (scripts/doc_tables.py from the CI run; do not edit) -->
| Row | Own bound | Worst figure | Corner | From |
|---|---|---|---|---|
| model_levels | at most 0.5 LSB | 0.0157 LSB (all: 0.00397 to 0.0157) | slow_cold, sample 3 | model against extracted array, mismatch |
| model_span_ratio | -0.0001 to 0.0001 | 1.7e-05 (all: -1.3e-05 to 1.7e-05) | fast_hot, sample 1 | model against extracted array, mismatch |
| model_tau | -5 to 5 % | -0.00430 % (all: -0.00430 to -0.00110) | tt, sample 5 | model against extracted array, mismatch |
| model_slew | -5 to 5 % | 0.00678 % (all: 0.00292 to 0.00678) | fast_hot, sample 3 | model against extracted array, mismatch |
| powerup_peak | at most 10 mV | 1.45 mV (all: 0.480 to 1.45) | fs_hot | extracted array |
| powerup_ramps | at most 10 mV | 4.71 mV (all: 2.67 to 4.71) | fs_hot | extracted array |
| wakeup | at most 10 us | 2.19 us (all: 1.77 to 2.19) | slow_cold | extracted array |
| wakeup_overshoot | at most 0.5 LSB | 0.00595 LSB (all: 1.84e-06 to 0.00595) | fast_hot | extracted array |
| off_current | at most 1 uA | 0.494 uA (all: 4.40e-04 to 0.494) | fs_hot | extracted array |
| off_leakage | at most 1 uA | 0.491 uA (all: 3.58e-05 to 0.491) | fs_hot | extracted array |
| phase_margin_typical | at least 55 deg | 86.0 deg | tt | schematic |
| inl_high_typical | at most 1 LSB | 0.0753 LSB | tt | model |
<!-- end of generated: own_rows -->

The powerup bench's four cases at each corner, in mV above vss (extracted array):

<!-- generated: powerup_cases (scripts/doc_tables.py from the CI run; do not edit) -->
| Ramp, bias (mV above vss) | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| 1 us, present from t = 0 | 2.97 | 2.67 | 2.59 | 2.66 |
| 1 us, arriving after the ramp | 2.98 | 2.67 | 2.86 | 4.71 |
| 10 us, present from t = 0 | 0.512 | 0.479 | 0.752 | 1.45 |
| 10 us, arriving after the ramp | 0.516 | 0.472 | 1.48 | 3.24 |
<!-- end of generated: powerup_cases -->

Ramps of 1 ms are not in CI. They ran once, by hand, on the powerup deck of the CI run of commit fa6397c with its
four cases replaced by these two, in the run folders that it left (ngspice with signoff's start-up file, one run a
corner, extracted array):

| 1 ms ramp, bias | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| present from t = 0 | 0.053 mV | 0.040 mV | 0.35 mV | 1.11 mV |
| arriving after the ramp | 0.044 mV | 0.035 mV | 0.91 mV | 2.98 mV |

Release 1.1's first landing read 17.8 to 35.7 mV for the 1 us ramp and 78 to 120 mV for a 1 us ramp with a late
bias (design review of the power-down mode, R40).

The pin while off, at each corner (power bench, extracted array). A negative current flows out of the pin. The off
current is nearly all leakage of the LVT output device from vdd, and the same leakage flows out of the
high-impedance pin driven to 0 V.

<!-- generated: off_pin (scripts/doc_tables.py from the CI run; do not edit) -->
| Figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| Held resistance | 200.7 Ohm | 171.3 Ohm | 222.1 Ohm | 239.2 Ohm |
| Off current | 1.2 nA | 0.44 nA | 170 nA | 494 nA |
| High impedance, pin at 0 V, current into it | -0.53 nA | -0.019 nA | -144 nA | -491 nA |
| High impedance, pin at vdd, current into it | 0.13 nA | 0.036 nA | 8.8 nA | 1.1 nA |
| Held pin above vss | 1.1e-04 mV | 3.3e-06 mV | 0.032 mV | 0.12 mV |
<!-- end of generated: off_pin -->

The planted faults:

<!-- generated: faults (scripts/doc_tables.py from the CI run; do not edit) -->
| Fault | Planted | Caught by |
|---|---|---|
| ibias_pulldown | the pull-down of the bias mirror's gate wired to nsink in place of ibias | off_current, 22.5 uA at fs_hot |
| miller_tenth | the Miller capacitor at a tenth of its value | phase_margin_typical, -4.10 deg at tt |
| early_segment | the decoder turns segment 8 on one code early | logic_bench, 53567 at tt |
| short_unit | a unit of segment 1 drawn 10 % short, in the layout script and the schematic | inl_high_typical, 3.23 LSB at tt |
| strap_unit | a unit strapped to the neighbouring segment's x wire (signoff/dac_array.toml) | lvs of dac_array |
<!-- end of generated: faults -->

short_unit names inl_high_typical, the same figure as inl_high in one nominal model run at tt, so that the fault
reruns one model run and not the fifteen of inl_high, which keeps its samples and corners. miller_tenth names
phase_margin_typical, the typical corner's share of phase_margin, for the same reason. ibias_pulldown names
off_current, which now runs at every corner, so the fault reruns the power bench four times.

### Model

The model bench runs once for each corner and sample, and once more at tt without mismatch for inl_high_typical.
One transient of the transistor core (extracted array, op-amp schematic) holds 86 select patterns of the array with
the buffer off, 3 us off with every select at 0 and 100 uA into the held pin for its middle microsecond, a wake-up
into code 1023, two full-scale steps and a small step of the buffer, and then the static bench's 44 codes, both ends
of the low range among them. The patterns and the walk, which are read settled, run at trtol=20, and the steps and
the wake-up at ngspice's default (doc/failures.md, "Benches"). From the patterns it fits each half's conductance to
vrefp and to vrefn, the series and termination conductances and the switches' leakage, by least squares over the
reference currents and the current law at the summing node and the five ladder nodes. From the walk it fits the
buffer's offset, gain and cubic term, from the off hold the held resistance, and from the steps its time constant,
slew rate and wake-up delay, each solved so that the compiled model reproduces the core's own figure. The model's
high-impedance state is one resistance of 1.8 MOhm to vss, the leakage bound of 1 uA at 1.8 V, and is not fitted.
The Verilog-A model (model/firth_ladder.va, compiled by OpenVAF in the run folder) then sweeps all 2048 codes by a
DC sweep and plays a 1 kHz sine at 200 kS/s in each range. Its INL at the 42 codes of the transitions is compared
with the core's, and its levels, span ratio, time constant and slope with the core's own. Over the fifteen mismatch
samples (the nominal tt run left out):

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

The card's slew rate lies above the measured slope, because the model's tanh limiter softens the knee
(doc/datasheet.md, "Model"). Ideal 10-bit codes of the specified sine reach only 72.9 dB of SFDR, with the largest
spur at the 21st harmonic (scripts/model_bench.py, ideal_sfdr_db), so sfdr_stretch shows mostly the codes.
sfdr_added takes each harmonic of the model's output less that of the ideal held codes, scaled and delayed by the
fundamental's gain and phase.

The long sweep (`make sweep`, outside CI, run at commit d4876f5 on release 1.0's op-amp) walked every code of both
ranges on the transistor core at tt and slow_cold, samples 1 and 2, beside the model bench at the same seeds.
doc/long_sweep.md holds its table. The transistors' INL was 0.15 to 0.34 LSB, their largest DNL over all codes
0.21 LSB, the span ratio 0.49989 to 0.50016, and the model's endpoint-fit INL differed from theirs by at most
0.048 LSB at any code. It was not run again on this release's op-amp.

### Printed rows

These rows gate nothing. Their bounds are our own, not the specification's.

<!-- generated: printed_rows (scripts/doc_tables.py from the CI run; do not edit) -->
| Row | Own bound | Worst figure | Corner | From |
|---|---|---|---|---|
| sfdr_added | at least 66 dB | 72.3 dB (all: 72.3 to 80.4) | fast_hot, sample 3 | model, mismatch |
| offset | -10 to 10 mV | -6.02 mV (all: -6.02 to 2.29) | tt, sample 3 | extracted array, mismatch |
| gain_error | -0.5 to 0.5 % | 0.0667 % (all: -0.0481 to 0.0667) | slow_cold, sample 2 | extracted array, mismatch |
| supply_step | at most 50 LSB | 39.3 LSB (all: 16.5 to 39.3) | slow_cold | extracted array |
| psrr_1k | at least 60 dB | 54.3 dB (all: 54.3 to 66.6), missed | slow_cold | extracted array |
| psrr_100k | at least 20 dB | 25.5 dB (all: 25.5 to 26.7) | fs_hot | extracted array |
| hold_resistance | at most 400 Ohm | 239 Ohm (all: 171 to 239) | fs_hot | extracted array |
| power_corners | at most 0.6 mW | 0.451 mW (all: 0.351 to 0.451) | fast_hot | extracted array |
<!-- end of generated: printed_rows -->

The supply step goes from 1.8 V to 1.62 V at tt and by 360 mV at the other corners: from 1.98 V to 1.62 V at
fast_hot and fs_hot, and from 1.62 V to 1.98 V at slow_cold. The rejection at 1 kHz misses our bound at slow_cold
only, and signoff/pending lists it. It was not worked on.

### Offset

The op-amp's input pair is four times its old area at the same W/L, its fold sinks' degeneration resistors and
the bias reference's are eight times their old area at the same value, and its load mirror is degenerated by
source resistors of 71 mV. `make offset` (30 fixed seeds of the op-amp in the buffer's feedback at tt, schematic)
read an input-referred sigma of 0.951 mV at commit 0c2d347, against 1.506 mV for release 1.0's op-amp on the
same bench and seeds. It was not run again after the power-up hold and the feedback switches of this release were
added (commits 58233e6 to fa6397c). Our goal of 0.7 mV is not met, and signoff/pending lists it with
its three attempts (doc/failures.md, "Op-amp"). The offset row above holds every static sample within our bound of
10 mV at the output, where release 1.0 had -12.5 mV in sample 8.

### Open-loop gain and margins

From the stability bench (schematic). The gain and crossover are at 0.3 V out, the phase margin at the worst of
0.3, 0.8 and 1.3 V out, and the overshoot the largest of the bench's four 250 mV steps:

<!-- generated: stability (scripts/doc_tables.py from the CI run; do not edit) -->
| Figure | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| Open-loop gain at 0.3 V out | 98.4 dB | 100 dB | 92.9 dB | 87.6 dB |
| Crossover at 0.3 V out | 1.75 MHz | 1.88 MHz | 1.75 MHz | 1.53 MHz |
| Phase margin, worst level | 86.0 deg | 93.0 deg | 78.7 deg | 83.0 deg |
| Largest overshoot of a 250 mV step | 0 mV | 0 mV | 0 mV | 0 mV |
<!-- end of generated: stability -->

Our rule for the phase margin is 76 deg (second pole four times above the crossover). The feedback switches of the
high-impedance state add capacitance at inn, and about 1 pF across Rf cancels the pole that it makes with the
divider (doc/failures.md, "Power-up under fast ramps and the pin's off states").

### Array configuration

signoff/dac_array.toml, run beside the models configuration:

<!-- generated: array (scripts/doc_tables.py from the CI run; do not edit) -->
| Check | Result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs (netgen) | 652 devices and 47 ports match |
| pex (Magic) | 6934 fF and 0 resistors of wiring in build/signoff/dac_array/netlists/dac_array.spice |
| span_ratio_array | 0.49965 (all: 0.49965 to 0.50034), limit 0.499 to 0.501, at slow_cold, sample 10, extracted array, mismatch |
<!-- end of generated: array -->

The array bench loads the summing node with the buffer (61 kit devices, schematic), which signoff notes as devices
in no layout. It is one transient that holds code 0 and code 1023 of each range in turn. doc/layout.md describes
the drawing and gives the hand estimates of wire resistance.

### Run times

The whole CI run is `make function` as a new user runs it, pytest, the array's configuration on two cores beside
the models configuration on the others (on one where the machine has three or fewer), and the open items. .ci/run
writes its wall time, status and CPU time into build/ci_times.txt as it ends.

<!-- generated: run_seconds (scripts/doc_tables.py from the CI run; do not edit) -->
The whole CI run took 1962 s and 34.6 CPU-minutes of user time on 2 cores. In it, the models configuration spent 1759 s on its rows and 111 s on its planted faults, and the array's spent 147 s on its rows and 5 s on its planted faults.
<!-- end of generated: run_seconds -->

Wall time of each run, one ngspice thread each, from the first to the last file of its run folder, and each
bench's sum, which equals its CPU-minutes only where each run has a core to itself:

<!-- generated: run_times (scripts/doc_tables.py from the CI run; do not edit) -->
| Bench | Runs | Mean | Longest | Sum, minutes |
|---|---|---|---|---|
| static | 30 | 37 s | 80 s | 18.6 |
| model | 16 | 83 s | 117 s | 22.2 |
| function | 4 | 79 s | 103 s | 5.3 |
| settle | 4 | 41 s | 83 s | 2.7 |
| powerup | 4 | 39 s | 70 s | 2.6 |
| power | 4 | 32 s | 66 s | 2.1 |
| noise | 4 | 21 s | 32 s | 1.4 |
| stability | 4 | 14 s | 16 s | 0.9 |
| flow | 1 | 57 s | 57 s | 0.9 |
| logic | 1 | 54 s | 54 s | 0.9 |
| array (dac_array.toml) | 30 | 9 s | 25 s | 4.6 |
| function in `make function` | 1 | 60 s | 60 s | 1.0 |
| planted faults | 7 | 19 s | 39 s | 2.2 |
<!-- end of generated: run_times -->

Our budget for the whole CI is 100 CPU-minutes, timed on two cores (`taskset -c 0,1 bash .ci/run`), and 30 minutes
on 8 cores. The run named above ran on two cores and kept the CPU budget. The CPU time of the same work differs
from run to run on this machine, and grows with the runs that share it: the CI run of commit 423f791, on 8 cores
with the same benches and every figure the same to the last digit, took 120.7 CPU-minutes and 1648 s, and that of
commit fa6397c, with three fewer runs of the power bench, 97.5 CPU-minutes and 1203 s. In the run named above
the wall times of the runs sum to about 65 minutes against its 34.6 CPU-minutes, and the static deck of its tt,
sample 1, whose ngspice run took 45 s there, took 14.5 s and, a minute later, 19.7 s of wall time run by hand
alone on one core. The cuts of this release, each with its measurements in doc/failures.md ("Benches"):

- The model bench's core run holds the array patterns 1 us each with the buffer off, and runs them and the walk at
  trtol=20. Its buffer steps and wake-up keep ngspice's default.
- Every hold that is read settled is entered with 50 ns select edges in place of 10 ns.
- The power bench runs its six on states as one transient, and the array bench holds the buffer that loads its
  summing node off, so that each needs one operating point with less stepping.
- The Miller fault reruns one stability run, at tt, in place of four.
- The powerup bench watches each case until 500 ns after the ramp or the bias, runs its 1 ms ramp outside CI, and
  reads the rejection on the noise bench's operating point.

Earlier cuts of this release: a short-unit fault that reruns one model run in place of fifteen, a model bench that
compares the low range by its span ratio, shorter walks and larger time steps where the figures did not move,
noopiter for the operating points, and the array bench as one transient.

The static bench is one transient walk of the 44 codes. At tt, samples 1 and 2, on the extracted array, its levels
equal plain operating points within 0.00012 LSB. That comparison ran the operating-point deck of commit 3d4534c
and the walk of commit aa84358 through `signoff sim ... static --corner tt --samples 2`, in separate clones.

### Crossed corners

Each bench ran once without mismatch at the crossings that the specification's ranges allow, from a scratch copy
of the configuration outside the project. The transistor benches ran on the schematic at commit d824f7d, the
array and static benches on the extracted array at commit 0bcd044. Every row was met and every block worked. These
runs are of release 1.0's op-amp and were not repeated for this release, whose op-amp runs at fs_hot in CI.

| Crossing | PM (deg) | Gain at 0.3 V (dB) | function (LSB) | glitch (LSB) | settle (us) | noise (nV/rtHz) | power (mW) | dnl (LSB) | span ratio | array span ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 82.8 | 95.2 | 0.101 | 0.010 | 1.001 | 92.8 | 0.354 | 0.010 | 0.49990 | 0.49991 |
| ff, 1.62 V, 85 C | 82.3 | 91.5 | 0.159 | 0.002 | 1.029 | 93.6 | 0.353 | 0.007 | 0.50000 | 0.50001 |
| ss, 1.62 V, -40 C, res and cap low | 80.8 | 97.0 | 0.124 | 0.020 | 0.716 | 72.0 | 0.366 | 0.009 | 0.49984 | 0.49984 |
| ff, 1.98 V, 85 C, res and cap high | 85.8 | 92.1 | 0.197 | 0.000 | 1.073 | 91.2 | 0.427 | 0.005 | 0.50008 | 0.50008 |
| sf, 1.62 V, -40 C | 85.2 | 96.6 | 0.140 | 0.031 | 0.843 | 71.6 | 0.356 | 0.006 | 0.49999 | 0.50000 |
| fs, 1.62 V, -40 C | 83.8 | 97.3 | 0.146 | 0.014 | 0.861 | 72.3 | 0.356 | 0.008 | 0.49983 | 0.49984 |
| sf, 1.98 V, 85 C | 83.1 | 96.0 | 0.181 | 0.002 | 0.908 | 90.8 | 0.435 | 0.007 | 0.50010 | 0.50010 |
| fs, 1.98 V, 85 C (fs_hot) | 81.9 | 87.1 | 0.219 | 0.001 | 0.930 | 92.3 | 0.435 | 0.008 | 0.50009 | 0.50010 |

The fs crossing at 1.98 V and 85 C is now the fourth corner, fs_hot, of signoff/firth_ladder.toml.

### Notes on the figures

- The switches are NMOS only, not transmission gates, which departs from the specification's wording. A PMOS
  passing 0.65 V with its gate at ground carries under 1 % of the NMOS current even at fast_hot, so it would add
  only leakage and charge. doc/design_review.rst (C1 and R9) lists this with the other changes to the plan.
- The poly resistors make noise in .noise. A run of the noise bench by hand at tt (schematic, code 512, first-cut
  op-amp), with ngspice's per-device summary switched on, gave 18.2 nV/rtHz at 10 kHz from the array's resistors and
  25.8 nV/rtHz from the feedback resistors, of 84.0 nV/rtHz in all.
- The extraction simulates each of the ten bars of a unit and each switch finger on its own, so the array's
  mismatch is drawn device by device as it is drawn in the layout.
- rst_n, en and hiz are inputs that the specification does not list. Reset means off with the pin held, so the
  output sits near vss until en = 1 is clocked in after reset.

The open items, with their reasons, are in signoff/pending, which CI prints.

## USE

doc/datasheet.md is the IP's datasheet. The IP needs its references from sources of at most 1 Ohm each. The array
draws a code-dependent current from VREFP and returns it through VREFN (the largest reference current in the
model's table above, extracted array), and by analysis a series resistance bends the
transfer by about 0.02 LSB per ohm in the high range. The bias is 10 uA flowing into the ibias pin.

en and hiz are registered with the code on clk and cleared by rst_n, so reset means off with the pin held. Off,
every half sits on VREFN, the references carry no current, and the buffer is switched off. With hiz = 0 the pin is
held to vss by the buffer's output switch (row hold_resistance). With hiz = 1 that switch and the
feedback divider are open, and the pin leaks under 1 uA when driven anywhere from 0 V to vdd (row off_leakage) once
it has been off for some microseconds, so an ADC input or a GPIO can share it. Just after a turn-off that brings the
pin toward 0 V it sources more than 1 uA, while the Miller capacitor recharges through it. At power-up rst_n is held
low while the supply ramps, and the pin stays within 10 mV of vss (rows powerup_peak and powerup_ramps). en = 1 at a
clk edge after reset wakes the buffer, and the output reaches the level of the code loaded at that edge within 10 us
(row wakeup). These wake-up figures are for a wake-up from reset after power-up. A wake-up soon after a turn-off
fails: the pin overshoots the code's level by far more than 0.5 LSB before it settles.

| Mode | rst_n | en, hiz at the last clk edge | Selects | Buffer | Pin |
|---|---|---|---|---|---|
| reset | 0 | cleared | all 0 | off | held to vss |
| off, held | 1 | 0, 0 | all 0 | off | held to vss |
| off, high impedance | 1 | 0, 1 | all 0 | off | high impedance |
| on | 1 | 1, any | code and range | on | the code's level |

Two conditions are the user's to keep, because the circuit does not survive them gracefully:

- rst_n low, or en = 0 clocked in, whenever vdd is below 1.62 V. A dip below that with the DAC on saturates the
  loop, and on recovery the output device pulls the pin up with vdd, 141 to 253 LSB past its level for a dip to
  1.3 V (design review of the power-down mode, R42). Steps within the operating range are printed by the powerup
  bench (row supply_step).
- ibias flowing whenever en = 1. The bias lost for 60 us while on dips the pin by 75 to 96 LSB when it returns
  (same review, R43). While off, the bias may arrive at any time.

| Port | Dir | Description |
|---|---|---|
| code[9:0] | in | DAC code, straight binary, sampled on the rising edge of clk |
| low_range | in | 1 selects the low range, sampled with the code |
| en | in | 1 turns the DAC on, sampled with the code; 0 turns it off |
| clk | in | update clock, 20 ns minimum period |
| rst_n | in | asynchronous reset, low active; the DAC is off with its pin held while it is low and until en = 1 is clocked in |
| hiz | in | 1 leaves the pin high impedance while off, 0 holds it to vss; sampled with the code, no effect while on |
| vrefp, vrefn | in | references, 0.65 V and 0.15 V nominal |
| ibias | in | 10 uA bias current into the pin |
| out | out | buffered output, 10 kOhm to ground in parallel with 20 pF; off, held to vss or high impedance |
| vdd, vss | supply | 1.8 V +-10 %, -40 to 85 C |

## BUILD AND TEST

The project needs ngspice 45 with its vlnggen script, OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang,
OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen, KLayout with its Python module (in
$PYTHON_EXE), the sky130A PDK in $PDK_ROOT, Python 3 with numpy, pytest and matplotlib, and `signoff`, the
project's sign-off tool. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending.

Two commands do all the set-up on a fresh machine (the Python packages, the co-simulation library built from the RTL
by Verilator, and the array's layout):

| Command | What it runs |
|---|---|
| `make function` | the main job: the whole circuit at the typical corner, from the supply ramp through the wake-up and the code walk, then a plot of the output against the ideal levels, whose path it prints (build/function/function_walk.png) |
| `make test` | the tests: pytest, then `make gds`, `signoff run signoff/dac_array.toml` beside `signoff run signoff/firth_ladder.toml`, and the open items |

Other targets, none of them run by CI:

| Command | What it runs |
|---|---|
| `make model` | the model bench at tt |
| `make logic` | the logic bench and the reset test, into build/logic |
| `make flow` | the OpenROAD flow of dac_ctrl and its figures, into build/flow |
| `make offset` | 30 fixed seeds of the op-amp in the buffer's feedback at tt, and the sigma of its input offset |
| `make sweep` | every code of both ranges on the transistor core at tt and slow_cold, samples 1 and 2, beside the model bench, then doc/long_sweep.md (about 30 minutes on 4 cores) |
| `make plots` | function at tt, settle at tt, slow_cold and fast_hot, stability and noise at tt, the model bench at tt, then the datasheet plots in doc/ |
| `make tables CI_BUILD=DIR RUN="..."` | the generated tables of this README and doc/datasheet.md, from the build folder DIR of a CI run (scripts/doc_tables.py); it writes nothing unless every table could be made |

CI runs `bash .ci/run`, which installs what is missing, runs `make function` as a new user would, and then calls
`make test`. One bench at one corner runs with `signoff sim signoff/firth_ladder.toml BENCH --corner tt` (add
`--samples 0` to skip mismatch). `make gds` writes the array's layout to build/gds/dac_array.gds, and `make picture`
renders doc/dac_array_layout.png from it.

## LAYOUT OF THE PROJECT

| Path | Contents |
|---|---|
| spice/ | sw_half, dac_array, opamp, buffer and the firth_ladder top level, one block a file |
| rtl/ | dac_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks of the benches, the controller drive, the generated stimulus, the logic bench and reset test, and the configurations of the long sweep and the offset run |
| layout/ | the klayout.db script that draws dac_array |
| model/ | the Verilog-A model for OpenVAF |
| flow/ | the OpenROAD flow script of dac_ctrl, its settings, constraints and final timing |
| scripts/ | measurements that the benches' post steps run, the model, sweep and logic benches, the stimulus generator, the plots, the layout picture and the generator of the documents' tables |
| signoff/ | the two sign-off configurations, their locked limits and the open items |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet and its plots, design review table, design failure notes, the long sweep's record, the layout note and its picture |
