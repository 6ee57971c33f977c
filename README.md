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
the DAC draws about 1 nA at tt (under 0.5 uA at every corner), and its pin is either held to vss through about
200 Ohm or, with the hiz input, left high impedance for a shared pin. With reset held the pin stays within 10 mV of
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

Every figure in this section is from the CI run of commit fa6397c (`time bash .ci/run` on a fresh clone beside
../shared, 2026-12-21, 8 cores, 1203 s from start to end, 97.5 CPU-minutes of user time), unless a paragraph
names another run. Both configurations ended in SIGNOFF PASS. The array is drawn: every whole-circuit bench and the
model bench simulate the Magic extraction of build/gds/dac_array.gds (capacitance only) with the op-amp's
schematic, marked "extracted array" below. The stability bench runs the buffer alone, so its figures are schematic.
signoff's own table calls these rows "on the schematic", because the op-amp is not drawn. Rows with mismatch ran
fixed-seed samples at each locked corner (10 for the static bench, 5 for the model bench), and the other rows ran at
the four corners tt, slow_cold, fast_hot and fs_hot (fs at 1.98 V and 85 C). doc/datasheet.md gives min, typical
and max of each.

| Row | Limit | Worst figure | Corner | From |
|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.191 LSB (all: 0.091 to 0.191) | slow_cold, sample 10 | extracted array, mismatch |
| span_ratio | 0.499 to 0.501 | 0.49965 (all: 0.49965 to 0.50034) | slow_cold, sample 6 | extracted array, mismatch |
| inl_high | at most 1 LSB | 0.313 LSB (all: 0.107 to 0.313) | slow_cold, sample 2 | model, mismatch |
| inl_low | at most 1 LSB | 0.345 LSB (all: 0.171 to 0.345) | fast_hot, sample 3 | model, mismatch |
| monotonic | at least 0 LSB | 0.801 LSB (all: 0.801 to 0.917) | fast_hot, sample 3 | model, mismatch |
| model_match | at most 0.15 LSB | 0.019 LSB (all: 0.002 to 0.019) | fast_hot, sample 1 | model against extracted array, mismatch |
| settling | at most 2 us | 1.022 us (all: 0.743 to 1.022) | slow_cold | extracted array |
| phase_margin | at least 55 deg | 78.7 deg (all: 78.7 to 93.0) | fast_hot | schematic |
| noise | at most 150 nV/rtHz | 76.4 nV/rtHz (all: 55.9 to 76.4) | fast_hot | extracted array |
| power | at most 0.6 mW | 0.399 mW | tt | extracted array |
| function_typical | at most 1 LSB | 0.139 LSB | tt | extracted array |
| function | at most 2 LSB | 0.202 LSB (all: 0.085 to 0.202) | fast_hot | extracted array |
| range_glitch | at most 0.5 LSB | 0.010 LSB | fast_hot | extracted array |
| logic_bench | 0 | 0 mismatches | RTL | Verilator bench |
| logic_reset | 0 | 0 unknown bits | RTL | Icarus reset test |
| flow_violations | 0 | 0 | slow and fast Liberty | routed dac_ctrl |
| setup_slack | at least 0 ns | 7.236 ns | slow Liberty corner | routed dac_ctrl |
| hold_slack | at least 0 ns | 0.325 ns | fast Liberty corner | routed dac_ctrl |
| inl_high_stretch, inl_low_stretch | at most 0.5 LSB | 0.313 and 0.345 LSB | as above | model, mismatch |
| sfdr_stretch | at least 66 dB | 72.1 dB (all: 72.1 to 72.9) | fast_hot, sample 3 | model, mismatch |

### Power-down

These rows are our own, not the specification's, and gate CI like its rows. The function bench ramps the supply
over 10 us with rst_n low, releases reset at 11.9 us, raises en at the clock edge of 15 us with code 1023 of the
high range, and reads that code 12.3 us later. The powerup bench holds reset (on and hiz low, every select 0) and
ramps the supply over 1 us and over 10 us, each with the 10 uA present from t = 0 and arriving 200 ns after the
ramp. The power bench holds every select at 0 with on low, as the controller does when off, for a 4 us transient
after its operating point, and from 3 us drives 100 uA into the held pin. It then drives the high-impedance pin to
0 V and to vdd, each from its own operating point.

| Row | Bound | Worst figure | Corner | From |
|---|---|---|---|---|
| powerup_peak, output above vss until en's edge | at most 10 mV | 1.45 mV (all: 0.48 to 1.45) | fs_hot | extracted array |
| powerup_ramps, worst of the four ramps above | at most 10 mV | 4.71 mV (all: 2.67 to 4.71) | fs_hot | extracted array |
| wakeup, en's edge to within 0.5 LSB of code 1023 | at most 10 us | 2.19 us (all: 1.77 to 2.19) | slow_cold | extracted array |
| wakeup_overshoot, past the code's level | at most 0.5 LSB | 0.0059 LSB (all: 0 to 0.0059) | fast_hot | extracted array |
| off_current, vdd, vrefp and vrefn with on = 0 | at most 1 uA at tt | 0.0012 uA | tt | extracted array |
| off_leakage, high-impedance pin at 0 V and at vdd | at most 1 uA | 0.49 uA (all: 0.00004 to 0.49) | fs_hot | extracted array |
| off_current_corners, printed | at most 1 uA | 0.49 uA (all: 0.0004 to 0.49) | fs_hot | extracted array |

The powerup bench's four cases at each corner (mV above vss, extracted array):

| Ramp, bias | tt | slow_cold | fast_hot | fs_hot |
|---|---|---|---|---|
| 1 us, present from t = 0 | 2.97 | 2.67 | 2.59 | 2.66 |
| 1 us, arriving after the ramp | 2.98 | 2.67 | 2.86 | 4.71 |
| 10 us, present from t = 0 | 0.51 | 0.48 | 0.75 | 1.45 |
| 10 us, arriving after the ramp | 0.52 | 0.47 | 1.48 | 3.24 |
| 1 ms, present from t = 0 | 0.053 | 0.040 | 0.35 | 1.11 |
| 1 ms, arriving after the ramp | 0.044 | 0.035 | 0.91 | 2.98 |

The 1 ms ramps are not in CI. They ran once, by hand, on the powerup deck of the same CI run with its four cases
replaced by these two, in the run folders that it left (ngspice with signoff's start-up file, one run a corner).
Release 1.1's first landing read 17.8 to 35.7 mV for the 1 us ramp and 78 to 120 mV for a 1 us ramp with a late
bias (design review of the power-down mode, R40).

The off current is nearly all leakage of the LVT output device from vdd (494 nA at fs_hot, 170 nA at fast_hot,
1.2 nA at tt), and the array's switches add under 0.1 nA at tt. The same leakage flows out of the high-impedance
pin when it is driven to 0 V (491 nA at fs_hot). Driven to vdd, the pin takes at most 8.8 nA (fast_hot). Off and
held, the output sits at most 0.12 mV above vss (power bench, every corner), and 100 uA into the pin read 171 to
239 Ohm (row hold_resistance below).

The planted faults were all caught:

| Fault | Caught by |
|---|---|
| short_unit: a unit of segment 1 drawn 10 % short, in the layout script and the schematic | inl_high_typical, 3.23 LSB in its one nominal model run at tt |
| miller_tenth: the Miller capacitor at a tenth of its value | phase_margin_typical, -4.1 deg at tt |
| ibias_pulldown: the pull-down of the bias mirror's gate wired to nsink in place of ibias | off_current, 21.6 uA at tt |
| early_segment: the decoder turns segment 8 on one code early | logic_bench, 53567 mismatches |
| strap_unit: a unit strapped to the neighbouring segment's x wire (signoff/dac_array.toml) | lvs |

short_unit names inl_high_typical, the same figure as inl_high in one nominal model run at tt, so that the fault
reruns one model run and not the fifteen of inl_high, which keeps its samples and corners. miller_tenth names
phase_margin_typical, the typical corner's share of phase_margin, for the same reason.

### Model

The model bench runs once for each corner and sample, and once more at tt without mismatch for inl_high_typical.
One transient of the transistor core (extracted array, op-amp schematic) holds 86 select patterns of the array with
the buffer off, 3 us off with every select at 0 and 100 uA into the held pin for its middle microsecond, a wake-up
into code 1023, two full-scale steps and a small step of the buffer, and then the static bench's 44 codes, both ends
of the low range among them. The patterns and the walk,
which are read settled, run at trtol=20, and the steps and the wake-up at ngspice's default (doc/failures.md,
"Benches"). From the patterns it fits each half's
conductance to vrefp and to vrefn, the series and termination conductances and the switches' leakage, by least
squares over the reference currents and the current law at the summing node and the five ladder nodes. From the
walk it fits the buffer's offset, gain and cubic term, from the off hold the held resistance, and from the steps
its time constant, slew rate and wake-up delay, each solved so that the compiled model reproduces the core's own
figure. The model's high-impedance state is one resistance of 1.8 MOhm to vss, the leakage bound of 1 uA at 1.8 V,
and is not fitted. The Verilog-A model
(model/firth_ladder.va, compiled by OpenVAF in the run folder) then sweeps all 2048 codes by a DC sweep and plays a
1 kHz sine at 200 kS/s in each range. Its INL at the 42 codes of the transitions is compared with the core's, and
its levels, span ratio, time constant and slope with the core's own.

| Fitted or printed | All runs | tt mean |
|---|---|---|
| buffer gain | 1.9990 to 2.0013 | 2.0005 |
| buffer offset at its output | -6.12 to 2.10 mV | -0.68 mV |
| closed-loop time constant | 89.5 to 119.8 ns | 108.9 ns |
| slew rate, 20 % to 80 % of both full-scale steps | 2.20 to 3.20 V/us | 2.76 V/us |
| wake-up, on's edge to within 0.5 LSB of code 1023 | 1.90 to 2.53 us | 2.21 us |
| held resistance, 100 uA into the held pin | 170.6 to 222.2 Ohm | 200.7 Ohm |
| wake-up delay of the card | 1.03 to 1.33 us | 1.19 us |
| largest reference current | 25.4 to 30.9 uA (code 1023, low range) | 27.7 uA |
| SFDR, high range and low range | 72.4 to 73.0 dB and 72.1 to 73.4 dB | |

The printed rows of the model bench, with bounds of our own:

| Row | Own bound | Worst figure | Corner |
|---|---|---|---|
| model_levels, largest level difference at the 44 walk codes | at most 0.5 LSB | 0.016 LSB (all: 0.004 to 0.016) | slow_cold, sample 3 |
| model_span_ratio, model less transistors | -1e-4 to 1e-4 | 1.7e-05 (all: -1.2e-05 to 1.7e-05) | fast_hot, sample 1 |
| model_tau, compiled model against the core | -5 to 5 % | -0.0043 % (all: -0.0043 to -0.0011) | tt, sample 5 |
| model_slew, compiled model against the core | -5 to 5 % | 0.0068 % (all: 0.0029 to 0.0068) | fast_hot, sample 3 |
| sfdr_added, worse range | at least 66 dB | 72.3 dB (all: 72.3 to 80.4) | fast_hot, sample 3 |

Ideal 10-bit codes of the specified sine reach only 72.9 dB of SFDR, with the largest spur at the 21st harmonic,
so sfdr_stretch shows mostly the codes. sfdr_added takes each harmonic of the model's output less that of the
ideal held codes, scaled and delayed by the fundamental's gain and phase.

The long sweep (`make sweep`, outside CI, run at commit d4876f5 on release 1.0's op-amp) walked every code of both
ranges on the transistor core at tt and slow_cold, samples 1 and 2, beside the model bench at the same seeds.
doc/long_sweep.md holds its table. The transistors' INL was 0.15 to 0.34 LSB, their largest DNL over all codes
0.21 LSB, the span ratio 0.49989 to 0.50016, and the model's endpoint-fit INL differed from theirs by at most
0.048 LSB at any code. It was not run again on this release's op-amp.

### Printed rows

These rows gate nothing. Their bounds are our own, not the specification's.

| Row | Own bound | Worst figure | Corner | From |
|---|---|---|---|---|
| offset, code 0 against 2 VREFN | -10 to 10 mV | -6.02 mV (all: -6.02 to 2.29) | tt, sample 3 | extracted array, mismatch |
| gain_error, high-range span | -0.5 to 0.5 % | 0.067 % (all: -0.048 to 0.067) | slow_cold, sample 2 | extracted array, mismatch |
| power_corners | at most 0.6 mW | 0.451 mW (all: 0.351 to 0.451) | fast_hot | extracted array |
| hold_resistance, 100 uA into the held pin | at most 400 Ohm | 239 Ohm (all: 171 to 239) | fs_hot | extracted array |
| supply_step, code 1023, to the other end of the supply range and back in 1 us edges | at most 50 LSB | 39.3 LSB (all: 16.5 to 39.3) | slow_cold | extracted array |
| psrr_1k, supply to pin, code 512 | at least 60 dB | 54.3 dB (all: 54.3 to 66.6), missed | slow_cold | extracted array |
| psrr_100k, the same | at least 20 dB | 25.5 dB (all: 25.5 to 26.7) | fs_hot | extracted array |

The supply step goes from 1.8 V to 1.62 V at tt (16.5 LSB) and 360 mV at the other corners: from 1.98 V to 1.62 V
at fast_hot and fs_hot (32.7 and 37.6 LSB), and from 1.62 V to 1.98 V at slow_cold. The rejection at 1 kHz misses
our bound at slow_cold only, and signoff/pending lists it. It was not worked on.

### Offset

The op-amp's input pair is four times its old area at the same W/L, its fold sinks' degeneration resistors and
the bias reference's are eight times their old area at the same value, and its load mirror is degenerated by
source resistors of 71 mV. `make offset` (30 fixed seeds of the op-amp in the buffer's feedback at tt, schematic)
read an input-referred sigma of 0.951 mV at commit 0c2d347, against 1.506 mV for release 1.0's op-amp on the
same bench and seeds. It was not run again after the power-up hold and the feedback switches of this release were
added (commits 58233e6 to fa6397c). Our goal of 0.7 mV is not met, and signoff/pending lists it with
its three attempts (doc/failures.md, "Op-amp"). Every one of the 30 offset samples of the static bench now lies
within our bound of 10 mV at the output, where release 1.0 had -12.5 mV in sample 8.

### Open-loop gain and margins

From the stability bench of the same run, worst output level first (schematic):

| Corner | Open-loop gain at 0.3 V out | Crossover at 0.3 V out | Phase margin, worst level |
|---|---|---|---|
| tt | 98.4 dB | 1.75 MHz | 86.0 deg |
| slow_cold | 100.0 dB | 1.88 MHz | 93.0 deg |
| fast_hot | 92.9 dB | 1.75 MHz | 78.7 deg |
| fs_hot | 87.6 dB | 1.53 MHz | 83.0 deg |

The worst margin, at fast_hot, is above our rule of 76 deg (second pole four times above the crossover), and no
250 mV step of the stability bench overshoots at any corner. The feedback switches of the high-impedance state add
capacitance at inn, and about 1 pF across Rf cancels the pole that it makes with the divider (doc/failures.md,
"Power-up under fast ramps and the pin's off states").

### Array configuration

signoff/dac_array.toml ended in SIGNOFF PASS in the same run:

| Check | Result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs (netgen) | 652 devices and 47 ports match |
| pex | 6934 fF of wiring, area 153,963 um2 |
| span_ratio_array, 10 samples at tt, slow_cold and fast_hot | 0.49965 to 0.50034 (limit 0.499 to 0.501), extracted array, mismatch |
| planted fault strap_unit | caught by lvs |

The array bench loads the summing node with the buffer (61 kit devices, schematic), which signoff notes as devices
in no layout. It is one transient that holds code 0 and code 1023 of each range in turn. doc/layout.md describes
the drawing and gives the hand estimates of wire resistance.

### Run times

The whole CI run (`time bash .ci/run` on a fresh clone, 8 cores) took 1203 s and 97.5 CPU-minutes of user time:
`make function` as a new user runs it, pytest, the array's configuration on two cores beside the models
configuration on six, and the open items. The models configuration spent 921 s on its rows and 87 s on its
planted faults, the array's 217 s on its row. Wall time of each run, one ngspice thread each, from the files of its
run folder:

| Bench | Runs | Mean | Longest | CPU-minutes |
|---|---|---|---|---|
| static | 30 | 49 s | 88 s | 24.9 |
| model | 16 | 129 s | 163 s | 34.6 |
| function | 4, and 1 more in `make function` | 162 s, and 136 s | 173 s | 10.8 and 2.3 |
| settle | 4 | 50 s | 51 s | 3.3 |
| powerup | 4 | 42 s | 49 s | 2.8 |
| power | 4 | 25 s | 35 s | 1.7 |
| noise | 4 | 35 s | 40 s | 2.3 |
| stability | 4 | 34 s | 36 s | 2.2 |
| flow | 1 | 146 s | | 2.4 |
| logic | 1 | 12 s | | 0.2 |
| array | 30 | 13 s | 28 s | 6.7 |

The faults reran one model run (short_unit, with its layout build), one power run (ibias_pulldown, 36 s), one
stability run (miller_tenth, 26 s) and the logic bench (early_segment, 10 s), 87 s in all side by side.

Our budget for the whole CI is 100 CPU-minutes, and this run kept it by 2.5 %. The machine that runs CI differs
from run to run, so the same commit does not take the same time everywhere. The CI run of commit 514c526 here, an
hour earlier, took 111.6 CPU-minutes and 1473 s (it failed on the model fit, see doc/failures.md, "Power-up under
fast ramps and the pin's off states"), with the model bench at 39.5 CPU-minutes where this run took 34.6. Run by
hand beside each other on this machine, the model bench's runs of commit 514c526 and of commit 9e7d27a, before it,
took 162 and 157 s against 158 and 154 s (fast_hot, samples 1 and 2), 103 s against 108 s (slow_cold) and 130 s
against 122 s (tt). The benches added here take about 4.5 CPU-minutes: the powerup bench, the power bench's
high-impedance states and the rejection on the noise bench. Earlier, the run of commit d878961 took 104.4
CPU-minutes, and the run of commit 7fe7402 105.1, although it carried the first cuts below, because that machine
ran each static run in 50 to 60 s where the one before took 41 s. The powerup bench was cut from 81 s to 50 s a run
at tt while it was written: each case is watched until 500 ns after the ramp or the bias in place of 2 us, the 1 ms
ramp runs outside CI, and the rejection uses the noise bench's operating point. The cuts of this release, each with
its measurements in doc/failures.md ("Benches"):

- The model bench's core run holds the array patterns 1 us each with the buffer off, and runs them and the walk at
  trtol=20. Its buffer steps and wake-up keep ngspice's default. This took the core run from 16,367 to 12,572
  iterations at slow_cold without mismatch, before the slower edges below, with model_match at 0.0098 LSB in place
  of 0.0128.
- Every hold that is read settled is entered with 50 ns select edges in place of 10 ns, which took a sixth off the
  static walk's iterations and a fifth off the array patterns'.
- The power bench runs its six on states as one transient, and the array bench holds the buffer that loads its
  summing node off, so that each needs one operating point with less stepping.
- The Miller fault reruns one stability run, at tt, in place of four.

Earlier cuts of this release: a short-unit fault that reruns one model run in place of fifteen, a model bench that
compares the low range by its span ratio, shorter walks and larger time steps where the figures did not move,
noopiter for the operating points, and the array bench as one transient. A machine with 2 cores would need about
50 minutes.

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
draws a code-dependent current from VREFP and returns it through VREFN, up to 30.9 uA at fast_hot at code 1023 of
the low range (model bench of the CI run above, extracted array), and by analysis a series resistance bends the
transfer by about 0.02 LSB per ohm in the high range. The bias is 10 uA flowing into the ibias pin.

en and hiz are registered with the code on clk and cleared by rst_n, so reset means off with the pin held. Off,
every half sits on VREFN, the references carry no current, and the buffer is switched off. With hiz = 0 the pin is
held to vss by the buffer's output switch, about 200 Ohm (row hold_resistance). With hiz = 1 that switch and the
feedback divider are open, and the pin leaks under 1 uA when driven anywhere from 0 V to vdd (row off_leakage), so
an ADC input or a GPIO can share it. At power-up rst_n is held low while the supply ramps, and the pin stays within
10 mV of vss (rows powerup_peak and powerup_ramps). en = 1 at a clk edge after reset wakes the buffer, and the
output reaches the level of the code loaded at that edge within 10 us (row wakeup).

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
| scripts/ | measurements that the benches' post steps run, the model, sweep and logic benches, the stimulus generator, the plots and the layout picture |
| signoff/ | the two sign-off configurations, their locked limits and the open items |
| tests/ | pytest cases and planted faults |
| doc/ | datasheet and its plots, design review table, design failure notes, the long sweep's record, the layout note and its picture |
