# Design failures

Each note gives what failed while the first cut was built, its cause and the fix. The figures come from runs by
hand of each block's schematic while it was designed (ngspice 45, the decks were not kept), at tt unless a note
names another corner.

## Switch and array

- **PMOS in the switches never conducts.** With 0.65 V to pass and its gate at ground, a pfet_01v8 carries under
  1 % of the NMOS current even at fast_hot (278 MOhm um at slow_cold against 3.5 kOhm um for the low-VT NMOS). The
  switches are NMOS only, so the planned transmission gates lost their PMOS halves.
- **Equal switch widths need over 20 um at slow_cold.** The on-resistance difference between the vrefp and vrefn
  paths is 2.6 kOhm um there. The vrefn switch is 1.95 times narrower than the vrefp switch, which keeps the
  difference at or below 0.05 % of the unit at all three corners.
- **A skewed inverter pair is not break-before-make at fast_hot.** It left 6 uS of overlap and 2.3 uA of
  shoot-through, and skewing alone reached only 0.16 uS. The vrefp gate must fall below about vrefn plus a
  threshold before the vrefn gate rises, which an inverter threshold cannot ensure. A cross-coupled NOR pair brings
  the overlap down to leakage.
- **A PMOS pull-up fed from sel stalled the gate near 0.96 V**, with its threshold raised by body bias, and the
  vrefp switch acted as a source follower. That pull-up was dropped.
- **Minimum-length PMOS leakage.** A pfet_01v8 at L = 0.15 um leaked about 50 nA a switch at fast_hot (2.4 uA in
  all). L = 0.5 um brings the array to 21 nA.
- **Channel charge into the switch node.** A fast gate turn-off put -0.80 mV on sum at fast_hot. Slower pull-downs
  (0.42/0.5 um) bring it to -0.42 mV.
- **A longer vrefn switch did not help.** At L = 0.3 um it gave no break-before-make margin and 1.66 mV more dip on
  sum at fast_hot, so it was reverted.

## Op-amp

- **Load cascode in triode.** The bias diode of the PMOS load cascode (LVT, W/L = 1/4) was too weak, so the cascode
  sat in triode. First-stage gain was 47 dB and the output offset -1.3 mV at tt. A stronger diode (W/L = 3/1) fixed it.
- **Narrow diodes need more gate voltage than W/L suggests.** An LVT PMOS of W/L = 1/1 at 10 uA needs 1.03 V of
  gate drive. We characterised the devices before sizing the bias network again.
- **Output device threshold spread.** The LVT output PMOS has a threshold from 0.23 V (fast_hot) to 0.67 V
  (slow_cold). At fast_hot the first-stage output rose and pushed the load cascodes into triode. The cascodes were
  lengthened, the branch current cut from 15 to 10 uA, and the output device set to L = 1 um with twelve fingers.
  The diode-side cascode was still 20 mV into triode at fast_hot, which the standard-VT mirror below repaired.
- **Diode-side load cascode in triode when hot (R13, R15).** At fs, 1.98 V and 85 C the LVT load mirror's vsg of
  0.29 V left xp6 84 mV below its vdsat. That gave 1.2 mV of input offset, 71 dB of open-loop gain at 0.3 V out and
  2.38 LSB of whole-circuit error at code 0. A standard-VT mirror (vsg 0.9 to 1.2 V) gives xp6 at least 550 mV of
  margin. The figures come from stability bench runs at that corner and an operating-point deck of the op-amp at
  the kit's corner files.
- **Input pair 40 mV from triode at 0.15 V in, hot.** The LVT pair's vsg is only 0.33 V at fs_hot. With the pair's
  well at vdd, body effect adds 0.24 V of vsg at 0.15 V in and only 0.04 V at 0.65 V in, where the tail needs its
  headroom (0.185 V across the tail at 0.65 V in and slow_cold, against 0.227 V before).
- **The body tie cost phase margin.** The pair's gm/Id rose from 13.2 to between 14.1 and 14.8 at tt and the
  crossover by 12 %, so fast_hot fell to 75.7 degrees. A 5.7 kOhm nulling resistor recovered it but slowed
  settling at slow_cold to 1.03 us, because res_high_po runs high there. Fold cascodes (xn3, xn4) widened to 12 um
  give 78.5 degrees with the resistor unchanged.
- **Wider fold cascodes raised the fold nodes by 60 mV**, which left xn4 70 mV of margin at slow_cold. The fold
  bias diode at w = 1.2 um brings the fold nodes back to between 0.24 and 0.31 V.
- **The standard-VT mirror adds a small offset.** Its gate node sits 0.36 to 0.51 V below the first-stage output,
  and the NMOS cascodes' finite gain turns that into about +0.1 mV at the output. function_typical rose from 0.115
  to 0.169 LSB with it. A series resistor in xn3's drain would remove a third of it but costs headroom cold, so it
  was left out.
- **Offset past its own bound in one sample.** In the CI run of commit aa84358 the static bench's sample 8 reads
  -12.5 mV of output offset at every locked corner, against the printed row's own bound of 10 mV. An operating
  point of that sample's deck at tt, run by hand, shows 4.9 mV of threshold difference between the input pair's
  two devices, about 4 sigma of the 1.42 mV input sigma from 30 hand runs of the op-amp alone. A larger input pair
  would bring it in, at a cost in bandwidth and phase margin, and waits for later work.
- **Four times the pair's area cost 3.3 degrees at fast_hot**, not the planned 1.5, because its gate capacitance at
  inn sees Rf and Rg in parallel (10 kOhm). A nulling resistor of about 5 kOhm and fold cascodes of 24 um win it
  back (76.1 degrees at fast_hot, stability bench).
- **85 mV of load-mirror degeneration took too much headroom.** At fs_hot it starved xp3 (open-loop gain 87.1 to
  81.7 dB), and at slow_cold it left xn4 about 0 mV of margin, so a 1 V falling step undershot by 11 to 16 mV. The
  mirror now drops 71 mV, the pcas diode has a matching resistor and is stronger, and xp3 and xp4 are 1 um long with
  the same gate area.
- **The planned areas left the offset over its goal.** The kit's mismatch coefficient for the LVT pair gives
  0.91 mV of threshold sigma at W = 96 um and L = 3 um, so the pair at four times its old area alone left about
  0.88 mV of the 0.951 mV that 30 seeds at tt read (`make offset`). Six times its area read 0.755 mV and cost about
  2 degrees more margin at fast_hot, under the 76-degree rule. The design review's estimate (R18) assumed a pair
  that matched better than the kit's coefficient gives.
- **Eight times the pair's area read 0.705 mV and 70.4 degrees at fast_hot.** The larger pair's gm raised the
  crossover from 1.74 to 1.98 MHz. Four times the area on the sink and load resistors as well gave 0.719 mV on the
  same 30 seeds. The pair at ten times its old area (m = 5) read 0.655 mV, with the nulling resistor at about
  8 kOhm and the fold cascodes at 36 um to win back the margin (76.15 degrees at fast_hot), and it met every
  kept limit in runs of the buffer alone and of the stability, settle, noise and power benches.
- **That third attempt overshot at wake-up in the whole circuit.** In the CI run of commit ee2e739 the function
  bench read a wake-up overshoot of 52 LSB at fast_hot and 44 LSB at fs_hot (the output reached 1.350 V on its way
  to 1.299 V), against 0.009 LSB for the four-times pair. The buffer-alone decks had woken with the input already
  at its level, where the whole circuit switches the selects and on on one edge, so the first stage starts
  saturated. The release keeps the four-times pair, and the offset goal stays open with its three attempts.
- **Twice the load mirror's area cost 4 degrees.** Its lower pole needed a nulling resistor long enough to slow
  settling to 1.045 us at slow_cold, so the mirror kept its size. A longer nulling resistor alone also slows
  settling (0.990 us at l = 16.5 um), so the fold cascodes were widened to allow l = 15.8 um (0.975 us).
- **Fold cascodes of 48 um made the wake-up overshoot 0.71 mV** at fast_hot with 0.65 V in, and 40 um still 0.37 mV.
  At 36 um it is 0.0002 mV.
- **Gain at fast_hot and 0.3 V out.** Open-loop gain read 75 dB because the input pair sits near triode at 0.15 V
  in. The pair was lengthened to 1.5 um, the sinks to 4 um, and the fold bias retuned. It now reads 80.7 dB.
- **Sink flicker noise.** The NMOS current sinks of the fold gave 88 nV/rtHz at the input and 179 nV/rtHz at the
  buffer output, over the 150 nV/rtHz row. Source degeneration of 70 mV with a matching reference, and large sinks
  (W/L = 48/8, four fingers), bring the input noise to 39 nV/rtHz.
- **Fold nodes rose with degeneration.** The pair was left with 45 mV of saturation margin at fast_hot. The fold
  cascode's bias diode now has a series resistor that copies the sink drop.
- **Margins after the large sinks.** They cost about 3 degrees of phase margin and 6 dB of gain margin. The nulling
  resistor was raised to about 4 kOhm, which places a left-half-plane zero near the second pole.
- **Mismatch of devices with m.** Devices written with m and no mult drew one mismatch sample at the sigma of a
  single finger, which gave about 6 mV of offset sigma. Every device with m now carries mult equal to m, because the
  kit scales mismatch by mult.
- **MIM plate limit.** One plate larger than 30 um breaks the kit's limit. The 6.1 pF capacitor is four plates.

## Benches

- **Every operating point of the whole circuit needs gmin stepping.** The op-amp does not converge from a zero
  initial guess, and in ngspice's HSPICE compatibility mode (the mode that signoff sets for this PDK) every
  operating point and every point of a DC sweep starts from scratch. The first cut's static bench ran 44 operating
  points in 169 s on average. A nodeset on the op-amp's first-stage output made the op-amp alone converge directly,
  but the whole circuit still needed stepping at about half of the codes. The static bench is now one transient
  walk that holds each code for 2 us, so only its first point is an operating point. At one seed at tt its 44
  levels equal the operating points within 0.00002 LSB (the comparison is in the README).
- **A 20 ns print step made the walk slow.** ngspice takes its largest internal step from the print step, so the
  first walk took 6,600 points and 48 s at slow_cold. A 200 ns print step cuts the points to about 2,400.
- **Long trapezoidal steps ring on a held level.** With 200 ns steps and the default integration, a held level
  still wandered by up to 0.13 LSB within the last microsecond of its hold (slow_cold, no mismatch). Gear
  integration damped it to 0.003 LSB but took half as many iterations again. Trapezoidal steps with xmu = 0.3
  damp it to under 0.0001 LSB with a quarter fewer iterations than Gear (hand runs of the static deck at
  slow_cold on the extracted array, against a run with 50 ns steps).
- **A full-scale step into the low range had not settled.** The walk first went from code 1023 of the high range to
  code 0 of the low range, a 1 V step, and that level still moved by 0.023 LSB in the last microsecond at slow_cold.
  The walk now visits code 1023 of the low range first, so no step is larger than half the span.
- **The noise analysis aborted.** ngspice's .noise needs an AC value on its input source. vpos now carries ac 1.
  ngspice's meas does not read noise plots, so the figures are read off the frequency grid, which the deck checks.
- **Short static holds left a settling tail.** Holding every code of the static walk for 1.2 us, as the model
  bench's walk does, read levels up to 0.0043 LSB low after the 63-code steps at slow_cold (no mismatch, against
  the 2 us walk), which moved the DNL figure by 0.0037 LSB. The walk keeps 2 us after every step of more than one
  code and 1.2 us after a one-code step, and then reads within 0.0004 LSB of the 2 us walk.
- **Transient length drives the run time on this extraction, not the operating points.** A 6 us state of the power
  bench took 21 s and its operating point 5.6 s at tt. Each state now runs 3 us with a 100 ns step and reads its
  average from 1 us on, with the same six figures to five digits. The function walk runs at a 400 kHz update clock
  with a 50 ns largest step, and the array bench is one transient of its four levels in place of four operating
  points. Every operating point of the extracted circuit needs gmin stepping, and skipping the plain Newton attempt
  first (noopiter) took one from 4.3 to 2.9 s with the same levels.
- **A looser truncation tolerance cost the model bench its accuracy at slow_cold.** trtol=20 took about 40 % off
  the core run, and at tt without mismatch it moved the fitted slew rate by -3.8 % and the INL and match figures by
  up to 0.004 LSB. In the CI run of commit e364162, though, model_match read 0.061 to 0.072 LSB in all five
  samples at slow_cold, against at most 0.027 LSB with the default tolerance, because the walk's 1.2 us holds ring
  with the longer steps there. The core run keeps ngspice's default. The static walk keeps trtol=20, because its
  2 us holds read within 8e-5 LSB of the default at slow_cold.
- **The looser tolerance's loss at slow_cold came from the array patterns, not from the walk.** We ran the model
  bench at slow_cold without mismatch with the tolerance raised for one part of the core run at a time. With
  trtol=20 over the 0.5 us array patterns alone, model_match read 0.062 LSB, against 0.013 LSB with the default
  everywhere. The ladder nodes still move by tens of microvolts at the end of a 0.5 us pattern there, and the
  longer steps follow that tail less closely (largest ladder-node difference 16 uV against a run with Gear and
  50 ns steps at tt). Holding each pattern 1 us with the buffer off read 0.0097 LSB at trtol=20, and the walk at
  trtol=20 too read 0.0098 LSB, so the earlier note's cause (the walk's 1.2 us holds) was wrong. The patterns and
  the walk now run at trtol=20 and the buffer's steps and wake-up at the default, which takes 23 % off the core
  run's iterations at slow_cold (12,572 against 16,367). trtol=12 over 0.5 us patterns read 0.026 LSB, and
  trtol=20 over 0.8 us patterns or trtol=50 over 1 us patterns 0.019 LSB.
- **Holds read settled spent a fifth of their iterations on 10 ns select edges.** Each edge restarts ngspice's step
  at a tenth of the edge. With 50 ns edges into the array patterns, the pattern part of the core run took 5,951
  iterations against 7,408 (slow_cold, sample 1), its readings moved by at most 1.2 nA and 0.1 uV and the fitted
  conductances by 1.4e-4 of their value, and 100 ns or 200 ns edges gained little more. The static walk took 3,702
  iterations against 4,404 (slow_cold, sample 1), and its DNL moved by at most 0.0003 LSB in samples 1 and 2 at
  slow_cold and fast_hot. Every hold that is read settled (static, array and power benches, the core run's patterns
  and walk) is now entered with 50 ns edges, and the core run's buffer steps, off hold and wake-up keep 10 ns.
- **The array bench's operating point stepped gmin through the op-amp.** The buffer that loads its summing node was
  on, so its operating point took 522 iterations and the run 16 s at tt. Held off, the buffer's input pair still
  loads the node with its gates, the span ratio reads the same to twelve digits (tt, sample 1), and the run takes
  11 s with 194 iterations in its operating point (runs of its deck by hand).
- **The power bench spent half its time on operating points.** Each of its seven states started from its own
  operating point with gmin stepping. The six on states now run as one transient from a generated stimulus, each
  averaged from 1 us after its edge, and read the same six powers to five digits at tt and fast_hot (0.39948 and
  0.45089 mW at the worst code) in half the CPU time. The off state keeps its own operating point, because a step
  from on could leave nanoamps of gate charging in its window, against an off current of about 1 nA at tt. We did
  not run the off state after a step to see.
- **A 100 ns largest step rang on the function walk's levels.** It read range_glitch at 0.040 LSB in place of
  0.0066 LSB and the wake-up overshoot at 0.012 LSB in place of 0.0003 LSB (tt), which is trapezoidal ringing and
  not the circuit, so the walk keeps 50 ns. At 50 ns every figure matched the 20 ns run within 4 ns of wake-up and
  0.01 mV of peak.
- **A DC sweep of the array patterns took twice the transient's iterations.** To cut the model bench's core run,
  we swept the 86 select patterns as one DC sweep of a pattern index, each select a behavioural source of it. It
  took 12,762 iterations and 111 s against 6,052 iterations for the transient's 86 holds (tt without mismatch, hand
  runs on the core deck of the CI run of commit 423f791), because each point that flips the latches of the half
  switches starts far from its answer. The patterns stay in the transient.
- **Other select edges did not cut the patterns' iterations.** Edges of 5, 20 and 100 ns on the same deck's
  patterns took 7,624, 6,159 and 14,377 iterations against 6,052 at 50 ns. On the static walk (fast_hot, sample 1,
  the deck of the CI run of commit fa6397c) 5 to 30 ns edges took 4,075 to 4,855 iterations against 5,780 at
  50 ns, with no order among them, and 150 ns took 10,183. At tt and slow_cold (sample 1, the deck of the CI run
  of commit 423f791) 20 ns edges took 3,970 and 3,792 iterations against 3,929 and 3,351 at 50 ns, so the gain at
  fast_hot does not hold at the other corners. We kept 50 ns and did not check the walk's levels at the shorter
  edges.
- **The settle bench's 5 ns step was finer than it needs.** A 10 ns largest step reads the settling time within 1 ns
  of the 5 ns run at slow_cold and fast_hot (0.9743 against 0.9746 us, 0.7069 against 0.7077 us) in about two
  thirds of the time.

## Layout of the array

These come from runs of signoff's DRC, LVS and extraction on build/gds/dac_array.gds while the script was written,
and from hand runs of the power deck at tt.

- **Mirrored ladder legs opened in LVS.** The met1 strap between a leg's two units was drawn only for legs in the
  left half, so LVS found 61 resistors against 54. The strap is now drawn for either orientation.
- **Bars of 85 um shorted x to sum.** With four bars a unit, the first bar sat under the hairpin track of lane 0
  and the 0.4 um overhangs of two stubs touched. Stub ends now stop at their via enclosures, and a unit is ten bars
  of 34 um.
- **Fewer bars did not simulate faster.** The power deck's matrix load took 8.3 to 8.6 s a state with four bars a
  unit against 6.1 to 6.4 s with ten, so ten stayed.
- **The extraction made the whole-circuit benches two to four times slower.** Power took 80 s on the extraction,
  53 s with its 7,567 wiring capacitors removed and 25 s on the schematic, in hand runs at tt. The split bars and
  switch fingers give the rest. KLU in place of ngspice's default solver halves the time of every transient bench
  on the extraction with the same figures (static at slow_cold 84 s to 41 s, function at tt 336 s to 183 s, in
  runs of `signoff sim` and of the static deck by hand), so the transient benches use it. .noise does not work
  with KLU, and the noise bench keeps the default solver.

## Power-up

- **The output rises to 0.48 V while the supply ramps.** With reset held and the supply ramping over 10 us, the
  output peaks at 0.481 V at 6.8 us (supply 1.22 V) at tt, schematic, in a run of the function bench's deck cut to
  its first 25 us with the op-amp's inner nodes saved (after the op-amp's headroom repair; 0.469 V before it). Below about 1.2 V of supply the first stage does not work. Its fold
  sinks take their bias from pbias through a PMOS mirror and the nsink diode, so they conduct last, the fold nodes
  and the tail sit at the supply, and nothing pulls the first-stage output up with the supply. The output PMOS
  then sees a gate drive that grows with the supply and drives the output up against its 100 uA sink, which is
  biased from the ibias pin from the start. Near 1.2 V the fold sinks conduct and the loop pulls the output back.
  For the rest of the ramp the output sits about 15 mV high, because the first stage must carry the Miller
  capacitor's current as its output follows the supply (6.1 pF at 0.18 V/us is 1.1 uA, about 9 mV at the input).
  It reaches 0.300 V within 0.5 us of the end of the ramp. The function bench prints the peak at every corner.
  Release 1.1 closes this with the power-down mode below: reset means off, and the output device's gate is pulled
  to vdd while off.

## Power-down

These come from runs of the buffer alone on its schematic (scratch decks with a 10 us supply ramp, on held at 0 V
and 10 uA into ibias from t = 0, and wake-ups from on's edge) at tt, slow_cold, fast_hot and fs_hot, and from the
stability, settle and power benches while the switches were added.

- **The divider alone did not hold the output.** With only Rf + Rg to vss, the output rose 13 to 15 mV during the
  ramp, against our bound of 10 mV. A switch from out to vss, driven by the complement of on, now holds it under
  4 mV.
- **A spike of 13 to 15 mV near 0.2 us into the ramp.** It was xno's channel charge (l = 4 um) taken from out as the
  10 uA lifted ibias while vdd was still near 0. An RC or a clamp on xno's gate failed at the hot corners, because
  xpo conducts at 0.1 to 0.2 V of supply unless xno holds out. NMOS mirrors of l = 1.5 um bring the spike to 3.7 to
  4.5 mV.
- **The LVT pull-ups leaked into their nodes when on.** About 0.74 uA into first at fs_hot gave 2.6 to 6.9 mV of
  systematic offset at the hot corners, and pull-ups small enough to stop it let the ramp reach 42 to 126 mV. The
  pull-ups now hang from the complement of on rather than from vdd, so they see no drain-source voltage when on.
- **The wake-up overshot by 62 to 98 mV.** The tail came up about 0.8 us before the fold sinks, whose 32 pF of gate
  charge only 10 uA fills, so it flooded the fold nodes and cut off the mirror side. A pull-down on the mirror node
  helped but added 140 nA of off current. The tail is now mirrored from nsink, so it cannot lead the sinks, and the
  overshoot is under 0.02 mV.
- **Settling slipped to 1.007 us at slow_cold** because the new bias path left the tail about 3 % low. A reference
  finger 4 % narrower than a tail finger (xpb5, w = 23 um) gives 0.975 us.

## Power-up under fast ramps and the pin's off states

These come from scratch decks of the buffer alone on its schematic, with the array as its Thevenin equivalent (5 kOhm
to VREFN and 2 pF), 10 kOhm and 20 pF on the pin, at tt, slow_cold, fast_hot and fs_hot. Each ran the four cases of
the powerup bench: ramps of 1 us and 10 us with the 10 uA present from the start or arriving after the ramp. The
first version read 17.8 to 35.7 mV for the 1 us ramp and 41 to 120 mV with the bias late, as the review had found.

- **The Miller capacitor tied first to the held pin.** With Cc removed the worst case fell to 5.9 mV (fs_hot), so
  the branch is now opened while off. A switch alone did not do it, because whatever charges Cc's free plate
  while the pin is held pushes the same current into the pin. An LVT PMOS switch gated by off leaked while off
  lagged first by 10 to 30 mV, and at fs_hot the plate rose at 0.2 V/us, 1.2 uA into 10 kOhm (16.3 mV, 1 us ramp,
  bias late). An LVT pull-up on the plate did the same at low supply (up to 41.8 mV at fs_hot).
- **One switch type did not work at every corner.** The switch sits where first does, 0.70 to 0.79 V at slow_cold
  and 1.44 to 1.55 V at fs_hot. An NMOS switch gated by on held the ramp, but with its body effect it barely
  conducted at fs_hot, and after a wake-up the output did not settle to its level in 12 us. A standard-VT PMOS
  switch leaked nothing in the ramp but barely conducted at slow_cold, with the same result there. The switch is
  now an LVT NMOS gated by on in parallel with a standard-VT PMOS gated by off.
- **The plate's pull-up must wait for xsw_out.** A standard-VT pull-up (w = 1, l = 1) left 7.3 mV at fs_hot with
  the bias present. A high-VT pull-up (w = 0.42, l = 4) conducts only once xsw_out holds the pin, and brings that
  case to 1.8 mV. It charges the plate slowly at slow_cold (0.94 V 5 us after a 10 us ramp), and wake-ups from
  there were as before (2.0 to 2.1 us, no overshoot, also 2 us after a 1 us ramp).
- **A switch at the divider's foot floated inn.** For the high-impedance pin the divider must open. At its foot,
  the switch stayed open until keep rose, and the input pair's gate capacitance lifted inn to 26 mV, which drove
  the pin through Rf (8.1 to 10.0 mV, 1 us ramp, bias late). The switch now sits under Rf, so that Rg holds inn.
- **One switch under Rf bent the transfer.** Its resistance adds to Rf and rises with inn: 4 to 26 Ohm at slow_cold
  (w = 200 um), 0.17 LSB of endpoint INL of the buffer alone. A matched switch above Rg carries the same current at
  nearly the same level, and the pair cancels to 0.005 LSB.
- **The pair's capacitance at inn cost phase margin.** Two standard-VT switches of w = 100 um read 73.7 deg at
  fast_hot against our 76-deg rule (stability bench), and at w = 200 um a wake-up overshot by 8.6 mV at fast_hot in
  the scratch deck. LVT switches of w = 25 um read 76.0 deg, with 0.024 LSB of INL at slow_cold.
- **Narrow switches failed the model bench with mismatch.** In the CI run of commit 514c526 the buffer's transfer
  at slow_cold, sample 2, left 0.043 LSB from its cubic fit, over the bench's 0.02 LSB gate, so that run gave no
  model rows. The two w = 25 um switches mismatch, and their difference grows steeply with inn where their gate
  drive is smallest. Switches of w = 100 um and about 1 pF across Rf, which cancels the pole that their capacitance
  adds at inn, read 0.010 and 0.009 LSB in the same two samples and 78.7 deg at fast_hot. The slower loop at
  slow_cold settles in 1.022 us where it took 0.979 us. Opened in series, the two LVT switches leak little.
- **The high-impedance leakage read 617 nA at tt from a step of the pin.** Driving the pin from 0 V to vdd kicks
  Cc's plate above vdd, and its weak pull-up takes microseconds to restore it, so the current read 1 us later was
  Cc's. The power bench now starts each pin level from its own operating point, which reads 71 pA at tt.

## Controller and co-simulation

- **Outputs above bit 30 read wrong.** ngspice's Verilator shim tests output bits with a 32-bit mask, so a 42-bit
  output port read back wrong above bit 30 (9 of 15 clock edges failed). The wrapper brings the register out as two
  21-bit vectors, and `make cosim` checks the port order that the bench's bridges assume.
- **A missing co-simulation library passes silently.** With the library path wrong, ngspice printed that d_cosim
  failed to load, exited 0, and every select stayed low. The function bench measures every settled level against
  the ideal line, so such a run fails its rows.
- **vlnggen names its output from a .v source only.** With .sv sources it wrote `.so` and exited 0 when Verilator
  failed. The Makefile renames the library, and the rename fails when nothing was built.
- **d_cosim counts vector bits from the top.** The first node of each bridge list is the top bit of the vector, so
  the drive subcircuit lists code9 first and clk last.
- **The logic bench lost its lines when en arrived.** With en added to dac_ctrl, the Verilator bench, which never
  drove it, read 10,531,982 failures because every output stayed off, and the Icarus reset test did not elaborate
  because its wildcard port connection found no en. Both drive en now, and their reference model and coverage
  include it.
- **The derate test broke under a parent make.** It resolves the flow's SDC through make, and the flags that a
  parent make passes down made make print directory lines. The test clears them and passes --no-print-directory.

## Model

- **The array fit left a residual at the first all-vrefp pattern.** That pattern follows a 1 V swing of the output,
  and after 0.5 us the buffer was still slewing, so its input drew about 9 nA from the summing node. The fit read it
  as a current-law residual of 1.9e-4 of the currents at tt (model bench, nominal run), over the fit's own bound.
  The pattern was then held for 3 us. The patterns now run with the buffer off, so its input draws no current
  while they change, and every pattern is held 1 us. The fit's
  bound was raised to 5e-4, because with every pattern settled the residual is still 1.0e-4 at slow_cold, spread
  evenly over the patterns (samples 1 and 2 of `make sweep`'s model runs). The reference currents scatter by a few
  nanoamps within a settled hold, so a check of their settling could not tell the slewing case from the others.
- **A Norton output on the model's state node loaded it.** The first model wrote the output as a resistor from the
  held node, whose currents are scaled by 1 pF to a few microamps, so the 10 kOhm load pulled the output to 18 mV.
  The output is now a transconductance driven by the held node, which the load cannot reach.
- **floor() lags one point in a DC sweep.** With the selects decoded from a swept code by floor(), ngspice repeated
  one code and skipped the next at codes 960 and 1017 to 1023 of the first sweep, because an expression with zero
  derivative keeps the previous point's value. The decoder in the model bench's DC deck uses comparisons only.
- **OpenVAF refuses timer as a node name**, because it is a keyword of the language. The wake-up node is called ramp.
- **The ideal codes' spectrum lost its last point.** The resampled ideal wave ended one grid point short of its
  window. The ideal levels are now taken directly on the grid.
- **sfdr_added accepted a flat wave**, because it compared a zero harmonic with a zero ideal one. It now refuses a
  wave that carries less than 1e-3 of the ideal fundamental.
- **The compiled model's bow test read 0.14 LSB in the low range against 0.10** once the model decks held the 1 Ohm
  source resistors. The test now compares with the node equation that includes them.
- **The low range's 42 transition codes cost a quarter of the core run.** Walking them beside the high range's took
  the model run at tt from about 3.0 to 4.0 minutes on the machine here (1147 of 4516 time points), which the CI
  budget could not carry at 16 runs. The core run keeps both ends of the low range, and the model bench compares
  the low range by its span ratio.

