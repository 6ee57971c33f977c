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
     - Covered now: fault short_unit (the unit drawn short in the layout script and the schematic alike). It names
       inl_high_typical, the same figure in one nominal model run at tt, so that it reruns one model run and not the
       fifteen of inl_high. In a patched clone, `signoff sim` at tt read inl_high of 3.20 and 3.21 LSB at code 64 in
       samples 1 and 2, and 3.23 LSB in the nominal run of release 1.1's model bench.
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
     - Covered now: every bench feeds each reference through 1 Ohm, and so does every deck of the model, whose own
       r_refp and r_refn stay at 1 mOhm, not fitted, because the extracted array holds no wire resistance. The
       datasheet states the requirement.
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
       fold sinks, so nothing holds the first-stage output up with the supply below about 1.2 V. Closed in release
       1.1 by the power-down mode: reset means off, and the output device's gate is pulled to vdd while off.
     - Row powerup_peak of the function bench at every corner (at most 10 mV above vss), which replaced the printed
       row powerup_excursion.
   * - R11
     - The op-amp's random offset, sigma about 1.6 mV at its input, is held by no row.
     - low
     - The static bench prints the offset at code 0 against 2 VREFN and the gain error from its mismatch samples,
       and the datasheet states them.
     - Printed rows offset and gain_error, 10 samples at each locked corner. In release 1.0 the offset read -4.4 to
       3.4 mV at the output in nine samples and -12.5 mV in sample 8, past the rows' own bound of 10 mV. With the
       larger input pair of release 1.1 (R18) every sample lies within -6.03 to 2.24 mV (CI run named in the
       README).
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

Review of release 1.1
---------------------

The plan's release 1.1 (power-down, lower offset, the buffer and the macro drawn) was read against the specification,
the plan and the built netlists by hand calculation, and two more findings (R21, R22) came from reading the drawn
array and the model bench's results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R16
     - Once rst_n clears en, the output sits near 0 V in reset, so reading the reset hold as code 0 would fail the
       function rows at every corner, and the walk's first code came 4.8 us after the wake-up edge where 10 us are
       allowed.
     - high
     - Reset means off in the port tables of the README and the datasheet, with a table of the modes. The function
       bench judges the output against vss from the start of the supply ramp to en's edge (row powerup_peak), raises
       en at a clock edge after reset, and reads its first code 12.3 us after that edge.
     - function_typical, function, powerup_peak, wakeup and wakeup_overshoot at every corner; pytest
       test_stimulus.py (en rises at one edge after reset, the first code is read at least 10 us after it) and
       test_post.py (known power-up peak, wake-up time and overshoot, and a wake-up that never comes fails).
   * - R17
     - Four times the load mirror's gate area would pull its pole down near the crossover and the worst phase margin
       to about 65 to 70 degrees, breaking the 76-degree rule that range_glitch needs.
     - medium
     - The load mirror is degenerated by source resistors instead of more gate area.
     - Stability bench at every corner in CI: 76.1 degrees at fast_hot and 80.1 at fs_hot, the second pole four
       times above the crossover, with no overshoot on its 250 mV steps; range_glitch at most 0.015 LSB at every
       corner (CI run named in the README).
   * - R18
     - The fold sinks' degeneration resistors mismatch by about 0.76 %, about 0.55 mV of input offset on their own,
       so four times the area elsewhere leaves the input sigma near 0.85 mV.
     - medium
     - The four sink resistors and xrb4 at about eight times their area and the same value. The pair at four times
       its area still left 0.951 mV, over the 0.7 mV goal, because the kit's coefficient for the LVT pair gives
       0.88 mV for the pair alone. Larger pairs met the goal only at the cost of the 76-degree rule or of the wake-up
       overshoot (three attempts in doc/failures.md, "Op-amp"), so the goal stays open in signoff/pending.
     - `make offset` (30 seeds of the op-amp at tt, outside CI): 0.951 mV at commit 0c2d347, against 1.506 mV
       before. Printed offset row with mismatch at the locked corners: -6.03 to 2.24 mV, inside its own bound of
       10 mV.
   * - R19
     - The configurations ran one after the other, and two more analog configurations would take CI past 30 minutes.
     - medium
     - The array's configuration runs beside the models configuration on two cores, and the models configuration on
       the rest (Makefile, target signoff). The buffer's and the macro's configurations will do the same when they
       are built. The CI time was also cut where the benches spent it (doc/failures.md, "Benches").
     - CI wall time and CPU-minutes recorded in the README, with the run.
   * - R20
     - Larger fold sinks would take about 4.6 us to charge at wake-up at slow_cold.
     - low
     - The sinks keep their gate area, and the offset work goes into their resistors. The tail is mirrored from the
       sinks' own bias, so it cannot come up ahead of them (doc/failures.md, "Power-down").
     - wakeup row at every corner: 2.39 us at slow_cold, the slowest, against 10 us.
   * - R21
     - The a and b sets of the array's halves, weighted at the summing node, do not share the array centre as their
       centroid, which moves the span ratio by about -5.2e-5 under a 0.5 %/mm gradient.
     - low
     - Waits for the array's repairs with the drawn buffer. Not built in this release.
     - None yet. The span_ratio and span_ratio_array rows hold the effect today (all samples within 0.5 plus or
       minus 4e-4).
   * - R22
     - The specified sine is coherent, so ideal 10-bit codes alone reach only 72.9 dB of SFDR, with the largest spur
       at the 21st harmonic, and the model's figure shows the codes more than the circuit.
     - low
     - The model bench also prints sfdr_added, each harmonic of the output less that of the ideal zero-order-hold
       codes scaled and delayed by the fundamental's gain and phase. The datasheet gives the ideal figure beside the
       model's.
     - Printed row sfdr_added at the three locked corners, 5 samples each; pytest test_model.py (ideal codes give
       72.9 dB at the 21st harmonic, a known cubic term comes back as its third harmonic, scaled and delayed ideal
       codes add nothing).

Review of release 1.0
---------------------

Release 1.0 was read as a designer would, with the CI run of commit e814649, the function waveforms, a transistor
run of the specified sine outside the project, and three readers of the model and its bench, the drawn array and the
verification code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R23
     - Every model row was endpoint-fit or a ratio, so a model at twice the gain with the offset's sign flipped gave
       the same figures, and mutants of the buffer's gain, offset, cubic and tau passed every test.
     - medium
     - The model bench prints the model's level error against the core at the 44 walk codes, and the
       time constant and slew measured on the compiled model against the core's, each as a printed row.
     - Printed rows model_levels, model_tau and model_slew; pytest test_model.py runs the compiled model with offset,
       gain and cubic set and checks its levels at codes 0, 512 and 1023.
   * - R24
     - The test of match_lsb used a straight-line model, so dropping or flipping the model's INL term passed, and a
       NaN transistor level gave a number.
     - high
     - The test gives the model and the transistors a shared bump and one of their own each (0.08 LSB when right,
       0.3 with the term dropped, 0.6 flipped). match_lsb refuses values that are not finite.
     - pytest test_model.py.
   * - R25
     - model_match compared only the high range, so the split-half switching of the low range was compared with the
       transistors only outside CI.
     - medium
     - The model bench compares the low range's span ratio with the core's, from both ends of the low range in the
       core run's walk. The low range's 42 transition codes were walked too at first, but they cost a quarter of every
       model run, which the CI budget could not carry (doc/failures.md, "Model").
     - Printed row model_span_ratio at the three locked corners, 5 samples each; pytest test_model.py (a known span
       ratio error at either end of the low range).
   * - R26
     - r_out was a fixed 1 mOhm that no run set, and the model's reference resistance counted the bench's 1 Ohm,
       which a user would count twice.
     - low
     - The model decks hold the 1 Ohm source resistors, and the model's reference resistance is the array's own.
       The gain and offset are fitted with the 10 kOhm and 20 pF load, which the datasheet's model table states.
     - Datasheet, section MODEL; pytest test_model.py (the node equation with the 1 Ohm sources).
   * - R27
     - The tanh slew limiter softened the knee, so the compiled model slewed at 2.24 V/us for a card value of 2.50.
     - low
     - The card's tau and slew are solved so that the compiled model reproduces the core's 10 to 90 % time and 20 to
       80 % slope.
     - Printed rows model_tau and model_slew (within 5 %).
   * - R28
     - fit_buffer had no residual gate, so a transfer clipped at 1.0 V fitted silently to a gain of 1.879.
     - low
     - The buffer fit refuses a residual above 0.02 LSB, and fit_core is tested on a synthetic core wave.
     - pytest test_model.py.
   * - R29
     - The model's ports and parameters appeared in no document.
     - low
     - A table of the model's ports and parameters in the datasheet, with a note on driving it from dac_ctrl.
     - Datasheet, section MODEL.
   * - R30
     - Only met3 crosses the resistor bodies, and unevenly (17 to 117 um2 of a unit's body), which could move the
       span ratio by about 2.4e-4 if full cover shifted a bar by 0.5 %.
     - medium
     - Waits for the array's repairs with the drawn buffer. Not built in this release.
     - None yet.
   * - R31
     - LVS drops the dummies as shorted, compares sizes to about 1 % and cannot see placement.
     - low
     - Placement is to be held by the project's own placement tests of R21 and R30, which wait for the array's
       repairs.
     - None yet.
   * - R32
     - vdd, vss and the selects are labelled under the reference plates, and the rails are single 0.6 um met1 of about
       95 Ohm, labelled at one end.
     - low
     - Waits for the macro: selects out on met2 to the edge, rails strapped and labelled at both ends.
     - None yet (the macro's LEF check and DRC).
   * - R33
     - Each switch source reaches its plate through single cuts, so one open cut floats a ladder half.
     - low
     - Waits for the array's repairs: two cuts at every level of every series path.
     - None yet.
   * - R34
     - doc/layout.md gives the x wire 14.7 to 16.7 Ohm where the drawn path gives about 16.4 to 18.4 Ohm.
     - low
     - Waits for the array's repairs, when the figure is measured again on the new drawing.
     - None yet.
   * - R35
     - settle_time returned 0 for a wave that never left its band, so a walk that held code 0 printed settling met at
       0 us, and nothing tested the worse of rise and fall.
     - high
     - settle_time refuses a wave that moves less than a given swing, and the settle bench requires 90 % of the ideal
       full-scale swing. The wake-up reading uses the same check.
     - pytest test_measure.py (a 0.8 us rise with a 0.5 us fall and the reverse, a flat wave, a short step) and
       test_post.py (the slower of rise and fall in either order, a walk that never steps).
   * - R36
     - post.py had no known-answer test, so halving dnl_lsb or printing glitch_lsb = 0 passed every test.
     - medium
     - Known-answer tests write synthetic static, settle and function waves on the stimulus generator's holds into a
       run folder and check every printed figure.
     - pytest test_post.py.
   * - R37
     - The noise figure is read off the .noise grid with no known-answer test.
     - low
     - A test runs the noise bench's own control lines on a 10 kOhm resistor.
     - pytest test_noise_reading.py (12.87 nV/rtHz at 1 kHz and 10 kHz within 1 %, and a grid without 10 kHz is
       refused).
   * - R38
     - The 5 % derate lives only in the flow's SDC, and nothing would notice its loss.
     - low
     - A test resolves the SDC files that the flow reads through its settings and requires both derate lines.
     - pytest test_flow_sdc.py.
   * - R39
     - The worse-of-ranges SFDR pick and the sweep's span ratio were untested.
     - low
     - Unequal values in both orders for the pick, and a sweep with a low-range span ratio of 0.4995.
     - pytest test_model.py.
   * - R40
     - Power-up with reset held, 10 kOhm and 20 pF on the pin: a 1 us supply ramp read 17.8 to 35.7 mV above vss,
       a 10 us ramp with the bias arriving after it 19 to 25 mV, and a 1 us ramp with a late bias 78 to 120 mV,
       against 10 mV. The Miller capacitor tied first to the held pin, and with no bias xno held nothing.
     - high
     - The Miller branch opens while off (LVT NMOS gated by on beside a standard-VT PMOS gated by off), a high-VT
       pull-up charges its free plate once xsw_out holds the pin, and the feedback divider is cut from inn until the
       supply is up. doc/failures.md ("Power-up under fast ramps and the pin's off states") gives the attempts.
     - powerup bench, row powerup_ramps at every corner (worst of the four ramps); powerup_peak on the function
       bench; a 1 ms ramp recorded in the README.
   * - R41
     - Off, the pin was xsw_out at about 200 Ohm to vss, where the datasheet and the model said 40 kOhm, so a pin
       shared with an ADC or a GPIO sank 0.47 mA at 0.1 V.
     - medium
     - The controller's new input hiz, registered with en and cleared by rst_n, selects a high-impedance pin while
       off. The output switch and the feedback divider then open. The datasheet states the held resistance and the
       leakage, and the model's off state follows both states, with the held resistance fitted from the core run.
     - power bench: row off_leakage at every corner and the printed hold_resistance; logic bench and reset test
       (rows logic_bench, logic_reset); model bench (figure hold_ohm) and pytest test_model.py.
   * - R42
     - A supply dip without reset overshoots by 141 to 253 LSB on recovery, and a step from 1.8 to 1.62 V and back
       moved the pin by 16.8 LSB at tt.
     - medium
     - The datasheet requires rst_n low or en = 0 whenever vdd is below 1.62 V. The supply step and the rejection
       are printed.
     - powerup bench: printed rows supply_step (code 1023, 1 us edges), psrr_1k and psrr_100k (code 512), every
       corner.
   * - R43
     - The bias lost for 60 us while on, at code 512, dips the pin by 75 to 96 LSB when it returns.
     - low
     - The datasheet requires ibias whenever en = 1.
     - Datasheet only; no bench.
   * - R44
     - The rows that compared the model's levels, span ratio, tau and slew with its core run printed and gated
       nothing: a card written at twice the fitted gain with the offset's sign flipped passed every gating row. The
       compiled-model tests wrote their own card, not the bench's.
     - high
     - model_levels, model_span_ratio, model_tau and model_slew gate at the three locked corners with five samples
       each. The bench writes and compiles its card in one function, which a test calls.
     - model bench rows; pytest test_model.py (parameters fitted from a synthetic core run, through the bench's card
       and the compiled DC deck to the walk's levels, and the card at twice the gain or with the offset flipped).
   * - R45
     - off_current gated at tt alone and printed the other corners, so an output device three times wider passed
       with 1.48 uA at fs_hot.
     - medium
     - One off_current row, gated at every corner.
     - power bench, row off_current at every corner; the planted fault ibias_pulldown, which names it.
   * - R46
     - Figures of the README and the datasheet were typed by hand and drifted from the runs: a card slew of 2.95 V/us
       where the bench fitted 3.20, a low-range transition comparison that no script computed, "84 walk codes" (44),
       a plot missing from doc/, and R5 of this table saying that the model carries the 1 Ohm reference resistance.
     - medium
     - The tables of both come from a CI run's reports and run folders through scripts/doc_tables.py (`make
       tables`), and the prose names other runs where it gives their figures. The card slew, the walk's count and
       the plot were mended earlier; the low-range transition comparison is gone, the model comparing the low range
       by its span ratio and levels; R5 is corrected.
     - pytest test_doc_tables.py, on a recorded CI run in tests/cases/ci_run, which also refuses a missing check, a
       garbled row, a missing bench, a garbled or missing figure, a missing or failed CI record and a bad marker.
   * - R47
     - The noise reading's test used a white source, so reading the grid point below or above 10 kHz passed, and
       power-up windows ending at 8, 10 or 11.9 us passed every test.
     - low
     - A known-answer RC case, and power-up bumps after the ramp and after reset's release.
     - pytest test_noise_reading.py (10 kOhm into 1.59 nF reads 9.10 nV/rtHz at 10 kHz) and test_post.py (bumps at
       6, 11 and 13.5 us, en's edge at 15 us).
   * - R48
     - match_lsb's test bumps sat on unary codes only, so a match over the 15 unary transitions alone passed, and
       the buffer fit's residual gate could be loosened tenfold.
     - low
     - Bumps at the binary carries, and a ripple past the gate.
     - pytest test_model.py (bumps at codes 16 and 32 in both orders; 0.03 LSB of ripple refused by the 0.02 LSB
       gate).
   * - R49
     - Wake-up figures hold only from reset, leakage only in the steady state: a wake-up soon after a turn-off
       overshoots far past 0.5 LSB, and a pin just released sources over 1 uA.
     - medium
     - Documents state both conditions; circuit unchanged.
     - None; no bench runs either case.
