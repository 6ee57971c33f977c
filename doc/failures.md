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
  The diode-side cascode is still 20 mV into triode at fast_hot, which gives -0.3 mV of input offset there.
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
  operating point and every point of a DC sweep starts from scratch. A static run of 44 operating points takes
  about 2.5 minutes against the 30 s budget. A nodeset on the op-amp's first-stage output makes the op-amp alone
  converge directly, but the whole circuit still needs stepping at about half of the codes, so the static bench
  keeps plain operating points and a longer time limit.
- **The noise analysis aborted.** ngspice's .noise needs an AC value on its input source. vpos now carries ac 1.
  ngspice's meas does not read noise plots, so the figures are read off the frequency grid, which the deck checks.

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
