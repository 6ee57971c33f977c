# Design failures

Each note gives what failed while the first cut was built, its cause and the fix. Figures are from the schematic
unless a note says otherwise.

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
