# Drawn resistor array

The drawn core of firth-ladder is dac_array: 68 unit resistors in a ring of 46 dummies, 44 sw_half switch cells
and the 10 always-on switches of the ladder's series elements. `make gds` runs layout/dac_array.py, which draws
every device from the kit's layers with klayout.db and writes build/gds/dac_array.gds. The whole block is
496 µm by 310 µm, including the reference plates' pin overhangs.

![dac_array](dac_array_layout.png)

## Floorplan

From the bottom up, the block holds:

- the two reference plates, vrefp on met4 and vrefn on met5, each 46.5 µm wide and reaching 20 µm past both
  ends of the block, where their pins are;
- the switch row, 54 cells of 6 µm pitch on a shared vss rail, vdd rail and n-well strip;
- the array, 6 rows of 19 slots, each slot 24 µm wide and 40 µm tall;
- six met4 buses along the top: lad0 to lad4 (1.5 µm) and sum (8 µm, pin in the middle, where the wire to the
  buffer leaves).

Each slot column is as wide as four switch cells. The unit in row r of a column owns lane r − 1 of that column:
four vertical met3 tracks and the switch cell directly below them. Every x wire therefore drops straight into its
own switch, and no wire of one unit shares a track with another.

## Unit drawing

A unit is ten bars of sky130_fd_pr__res_high_po, 0.69 µm wide with 34 µm of body each, on a 2.4 µm pitch.
The bar follows the layer recipe of the kit's Magic device generator for res_high_po_0p69: poly with the
resistor marker (66/13) over the body, 2.08 µm heads with a 0.19 µm by 2 µm contact slot, li and a met1 pad on
each head, npc around each bar. rpm and psdm are drawn as one rectangle over the whole array. Bars are strapped
in met1 at alternate ends, so that both ends of a unit are at its foot.

Magic extracts every bar as one res_high_po_0p69 with l = 34 µm, and LVS merges each series chain into the
schematic's single 340 µm device. The extraction simulates every bar, though, and each bar carries the model's
head resistance and end correction. A unit then reads about 3 % above the schematic's R_U in every branch alike,
and the head mismatch raises the unit's σ from 0.135 % to about 0.144 % (estimates from the model's terms).

## Pairs

Every unit's partner sits at the point image of its slot about the array centre, (row, column) to
(5 − row, 18 − column), so a linear gradient cancels in each pair. The active slots, rows 1 to 4 and columns
1 to 17, hold the following (k a or b is segment k's half, Bk a ladder leg of bit k, T the termination, Sk a
series element; a leg fills two slots side by side):

| row | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 1a | 3a | 5a | 7a | 9a | 11a | 13a | 15a | S4b | Tb | Tb | B4b | B4b | B2b | B2b | B0b | B0b |
| 3 | 2b | 4b | 6b | 8b | 10b | 12b | 14b | S0a | S3a | S2b | S1a | B5a | B5a | B3a | B3a | B1a | B1a |
| 2 | B1b | B1b | B3b | B3b | B5b | B5b | S1b | S2a | S3b | S0b | 14a | 12a | 10a | 8a | 6a | 4a | 2a |
| 1 | B0a | B0a | B2a | B2a | B4a | B4a | Ta | Ta | S4a | 15b | 13b | 11b | 9b | 7b | 5b | 3b | 1b |

Rows 0 and 5 and columns 0 and 18 are dummies. The two units of a leg are strapped in met1 across the slot
boundary, so a leg half is one chain of 20 bars from its ladder node to its switch.

## Switch cells

A sw_half cell stacks, from the top, its two switches, the NMOS of the inverter and of the NOR pair above the vss
rail, and the PMOS below it in the row's n-well strip:

- The vrefp switch (nfet_01v8_lvt, 4 µm per finger) and the vrefn switch (nfet_01v8, 2.05 µm per finger) have
  vertical poly fingers joined by a poly bar below the diffusion. Their sources join in met1 above the
  diffusion and climb through via1, via2 and via3, to the vrefp plate or to a met4 pad in a hole of it and on
  through via4 to the vrefn plate. Their drains rise in met2 to a join under the x track.
- The logic transistors have horizontal gates over narrow diffusions: the cross-coupled NMOS pair shares one
  diffusion, the two select NMOS another, and the four NOR PMOS form one series stack with a shared vdd contact.
  Sources and drains reach met2 spines on the right in li, gates those on the left.
- The ladder and termination halves use the same cell with one finger in each switch. The always-on cell is
  one 4 µm nfet_01v8_lvt with its gate on vdd and its ladder side on a met3 riser to its ladder bus.

vss is the only substrate tie, a continuous ptap under the vss rail. The n-well strip is tied to vdd by an ntap
under the vdd rail. The terminating halves have their select spine tied to the vss rail.

## Wiring

- x wires: a met2 stub from the unit's last bar to the lane's hairpin track, up the hairpin, across to the drop
  track and down to the switch. The hairpin height is set for each unit so that every x wire is 189.5 µm long.
- Up wires: a met2 stub from the unit's first bar to the lane's up track, and met3 up to its bus. The
  always-on switches reach their ladder buses on met3 risers in the same lanes.
- Dummies: both ends of every dummy on vss, through met2 lines along rows 0 and 5 and met3 tracks in the two
  end columns, which also carry vss down to the switch row's rail.

The met3 tracks run over the bars, and lower rows carry more of them than upper ones, so the two halves of a
pair do not see the same metal cover. Its effect on matching has not been estimated.

## Wire resistance

Extraction is capacitance only, so these figures are hand estimates from the drawn layout. Sheet and contact
resistances are the kit's typical values from the Magic technology file "SkyWater SKY130: Open Source rules and
DRC" (version 1.0.493), extract section: met1 and met2 0.125 Ω/sq, met3 and met4 0.047 Ω/sq, met5 0.029 Ω/sq,
and per cut 4.5 Ω for via, 3.41 Ω for via2 and via3, 0.38 Ω for via4.

| Path | Drawn | Estimate | Against |
|---|---|---|---|
| vrefp plate, pin to farthest switch | met4, 46.5 µm wide, 246 µm from each pin | 0.25 Ω from one end, 0.13 Ω fed from both | 1 Ω reference budget |
| vrefn plate, pin to farthest switch | met5, same extent | 0.15 Ω from one end, 0.08 Ω fed from both | 1 Ω reference budget |
| Source via stacks of one cell | one stack per source column | vrefp 5.7 Ω, vrefn 6.0 Ω (two fingers); 11.3 Ω and 11.7 Ω (one finger) | 130 Ω residue, as the 0.4 Ω difference |
| x wire, unit to switch | 189.5 µm, of which 1 µm to 19.6 µm is met2 stub | 14.7 Ω to 16.7 Ω with its vias | 130 Ω residue |
| Up wire to sum, segment halves | rows 4 to 1 | 14.7 Ω to 17.6 Ω; 32.2 Ω to 32.3 Ω for each pair | R_U ≈ 160 kΩ |
| sum bus | met4, 8 µm wide, 205 µm from the pin to either end | 1.2 Ω | shared drop, below |

The reference plates stay far below the 1 Ω budget. At 0.02 LSB per ohm in the high range and 0.04 LSB per
ohm in the low range (firth-ladder architecture, section References), 0.13 Ω bends the transfer by at most
0.005 LSB, and less in fact, since the plate's current leaves it along its whole length.

The x wire and the via stacks lie in series with both paths of a half, so they add only their small difference
to the switch residue. The x wire is common to both switches and adds nothing to it, and its spread of 2 Ω
between units is 0.0013 % of R_U, a weight error below 0.001 LSB for a segment. Its full 15 Ω to 17 Ω only
scales every branch alike, as the switch resistance does.

The up wires differ by row, but each segment's two halves sit in rows that add to the same length, so every
segment carries the same total. The 3 Ω between the halves of one segment moves the span ratio by under
0.001 %.

The sum bus is shared by all units. Its drop was estimated with a resistor network of the drawn taps, units at
R_U and the ladder as one branch at its Thevenin resistance: it moves any code by at most 0.015 LSB in the
high range and 0.018 LSB in the low range.

## Checks

From the CI run of commit aa84358 (signoff/dac_array.toml, SIGNOFF PASS):

| Check | Result | Source |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | drawn layout |
| LVS | 652 devices and 47 ports match | drawn layout against spice/dac_array.spice |
| span_ratio_array, 10 samples at tt, slow_cold, fast_hot | 0.49965 to 0.50034 (limit 0.499 to 0.501) | extraction, bench array |
| strap_unit fault | caught by LVS | drawn layout with tests/faults/strap_unit.patch |

The extracted netlist holds 1140 bars, 598 transistors and 7567 wiring capacitors. Whole-circuit benches on it
ran about four times slower than on the schematic with ngspice's default solver (the power deck at tt took 106 s
against 25 s in hand runs). The transient benches use KLU, which halves that (power at tt 60 s in the same CI run).
