Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete case against the
plan, and the plan was fixed before design began. The last column says what covers the finding today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A buffer aimed at 70 degrees of phase margin overshoots a 0.5 V range change by about 1.5 %, 3.6 to 7.6 LSB,
       against 0.5 LSB allowed past the new level.
     - high
     - Non-dominant pole at least four times the loop crossover (about 76 degrees) at every corner and at the
       0.3 V output.
     - Covered now: range_glitch row of the function bench at all three corners; the stability bench prints the
       overshoot of a 250 mV step at 0.3, 0.8 and 1.3 V.
   * - R2
     - A model that sums 42 fixed half weights cannot show the switch bow of up to 0.2 LSB at slow_cold, so
       model_match fails in every sample and the model's INL reads low.
     - high
     - Block runs extract each half's conductance to vrefp and to vrefn, and the model solves the summing node as
       sum(G V) / sum(G).
     - Covered now: model_match row, 5 samples at each locked corner, on the extracted array (CI run named in the
       README). Two pytest cases feed a 0.08 % switch difference to the node equation and to the compiled model and
       get the bow of 0.205 LSB at code 512 back, and half of it in the low range's own LSB.
   * - R3
     - A planted unit of segment 8 drawn 5 % short moves INL by only 0.84 LSB, under the 1.0 LSB row, so the fault is
       caught in only some seed sets.
     - medium
     - Plant a unit of segment 1 drawn 10 % short in the netlist that the block runs read (about 3 LSB at code 64).
     - Covered now: fault short_unit (the unit drawn short in the layout script and the schematic alike) with
       fails = "spec:inl_high". In a patched clone, `signoff sim` at tt read inl_high of 3.20 and 3.21 LSB at code 64
       in samples 1 and 2.
   * - R4
     - The output stage sized for the 130 uA of the load alone cannot source the 162.5 uA that the pin needs at
       1.3 V once the 40 kOhm feedback network is counted, with 0.32 V across it at 1.62 V.
     - medium
     - Output stage sized for 162.5 uA plus its sink at 1.3 V and 1.62 V; the 8 kOhm load is used in the loop budget.
     - Covered now: function row at slow_cold (code 1023 in the walk), stability bench at the 1.3 V output, power row.
   * - R5
     - 10 Ohm in series with each reference bends the transfer by 0.2 LSB at codes 191 and 192, and 50 Ohm costs the
       low range about 1 LSB of INL.
     - medium
     - The IP requires a reference source of at most 1 Ohm. Every bench feeds each reference through 1 Ohm, and the
       array uses wide reference buses.
     - Covered now: every bench feeds each reference through 1 Ohm. The model bench fits each reference's source
       resistance from its own run (1.000 Ohm) and the model carries it. The datasheet states the requirement.
   * - R6
     - With one configuration of kind models, the drawn array's DRC, LVS and layout fault would be judged nowhere.
     - medium
     - Once drawn, the array gets its layout key in the models configuration and a configuration of its own, of kind
       analog, that runs DRC, LVS and extraction and carries the layout fault.
     - Covered now: signoff/dac_array.toml runs DRC, LVS and extraction with the strap_unit fault, and the models
       configuration simulates the extracted array in every whole-circuit bench and in the model bench.
   * - R7
     - About 76 ngspice runs fit 30 minutes on 8 cores, but on 2 cores they fit 120 minutes only if a run averages under
       about 3 minutes.
     - medium
     - Run budgets: static at most 30 s, model at most 2 min, function at most 4 min, others at most 1 min.
     - Covered now: the CI log's timings, recorded in the README with the run, every bench included.

Changes to the plan
-------------------

The first cut departs from the plan in the places below. Each change was made because the planned circuit failed a
simulated case, which doc/failures.md records with the figures of the hand runs on each block's schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The PMOS half of a transmission gate passing 0.65 V with its gate at ground carries under 1 % of the NMOS
       current even at fast_hot, so it adds leakage and charge and no conductance.
     - low
     - NMOS-only switches in sw_half: low-VT NMOS to vrefp, a standard NMOS 1.95 times narrower to vrefn.
     - static bench (dnl, span_ratio) and function bench at all three corners.
   * - C2
     - A skewed inverter pair leaves both switches of a half conducting together at fast_hot (6 uS overlap).
     - medium
     - Cross-coupled NOR pair driving the two switch gates.
     - range_glitch row of the function bench at all three corners; the overlap was measured by a hand run of one
       switch toggling at slow_cold and fast_hot.
   * - C3
     - Always-on series switches of segment size (8 um) give -0.021 LSB of carry DNL at slow_cold, because the
       ladder nodes sit between the references.
     - low
     - Always-on switches of 4 um (one segment finger).
     - dnl row of the static bench at all three corners.
   * - C4
     - A 42-bit output vector reads back wrong above bit 30 in ngspice's Verilator shim.
     - high
     - The co-simulation wrapper has two 21-bit output vectors, and `make cosim` checks their order.
     - function and settle benches at all three corners.
   * - C5
     - Every operating point of the whole circuit needs gmin stepping in the compatibility mode that signoff uses,
       so the static bench takes about 2.5 minutes a run, not 30 s.
     - low
     - Repaired by R8 below: the static bench is one transient walk.
     - the CI log's timings, recorded in the README.

One more reviewer with no part in the design read C1 to C5 by hand calculation and found C1 to C4 sound. C5 was
open until R8.

Review of the first cut
-----------------------

The first cut was read as a designer would: its netlists, the CI run of commit 08a3bc2 on a fresh clone with an
empty HOME, the function and settle waveforms at the three corners, and every bench once at eight crossed corners
outside CI, on the schematic without mismatch. Each finding below was repaired or placed as stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R8
     - The static bench took 169 s a run over 30 runs, because each of its 44 operating points needed gmin
       stepping. With the model bench's 44-code transistor run and the short-unit fault, CI would reach about
       220 CPU-minutes.
     - medium
     - The static bench is one transient walk that holds each code for 2 us, from a generated stimulus
       (benches/static_stimulus.inc) that the model bench can include in the same netlist as its block runs.
       Trapezoidal steps damped by xmu = 0.3 keep the held levels still, and KLU halves the run time on the
       extracted array.
     - At one seed at tt, the walk's 44 levels equal plain operating points within 0.00002 LSB (samples 1 and 2,
       schematic, README). Run times from the CI log, recorded in the README.
   * - R9
     - sw_half's switches are NMOS only, where the specification names transmission gates.
     - low
     - Kept, for the reason in C1. This departs from the specification's wording, and the README says so.
     - dnl, span_ratio, span_ratio_array and function rows at every corner.
   * - R10
     - With reset held, the output rises to about 0.47 V during the 10 us supply ramp before it settles at 0.3 V.
     - low
     - Cause found and noted in doc/failures.md ("Power-up"): the output stage is biased before the first stage's
       fold sinks, so nothing holds the first-stage output up with the supply below about 1.2 V. Reducing it waits
       for later work and is listed in signoff/pending.
     - Printed row powerup_excursion of the function bench at every corner.
   * - R11
     - The op-amp's random offset, sigma about 1.6 mV at its input, is held by no row.
     - low
     - The static bench prints the offset at code 0 against 2 VREFN and the gain error from its mismatch samples,
       and the datasheet states them.
     - Printed rows offset and gain_error, 10 samples at each locked corner. In the CI run that the README names,
       the offset reads -4.4 to 3.4 mV at the output in nine samples and -12.5 mV in sample 8, past the rows' own
       bound of 10 mV (listed in signoff/pending).
   * - R12
     - sw_half wrote its fingers as m={fingers} without mult, so a switch drew the mismatch of one finger.
     - low
     - mult={fingers} beside m in sw_half. The drawn switch has separate fingers, which the extraction simulates
       one by one.
     - dnl and span_ratio on the extracted array; span_ratio_array of signoff/dac_array.toml.
   * - R13
     - The whole-circuit error read 0.673 LSB at fast_hot, from the load cascode about 20 mV in triode.
     - medium
     - Standard-VT load mirror, which gives the diode-side cascode at least 550 mV of margin (see R15).
     - function row at every corner.
   * - R14
     - A seed draws mismatch in instance order, so the model bench's block runs and its 44-code transistor run must
       come from one netlist.
     - medium
     - One transient of the model bench holds the array's patterns, the buffer's codes and steps, and then the
       static walk's 44 codes (scripts/stimulus.py, core_holds), so the fitted parameters and the transistor
       levels come from one netlist and one mismatch draw.
     - model_match row at the three locked corners, 5 samples each.
   * - R15
     - At fs, 1.98 V and 85 C the whole-circuit error reached 2.38 LSB at code 0, over the 2 LSB row, with 71 dB of
       open-loop gain at 0.3 V out.
     - medium
     - Standard-VT load mirror, the input pair's well at vdd, wider fold cascodes and a stronger fold bias diode
       (doc/failures.md, "Op-amp"). fs at 1.98 V and 85 C is a fourth corner, fs_hot, of signoff/firth_ladder.toml.
     - function, settling, stability, noise and power rows at fs_hot in CI; open-loop gain at four corners in the
       README.
