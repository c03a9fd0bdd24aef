# Connection inductance of pa_unit

Extraction of pa_unit gives capacitance and resistance but no inductance, and a few tens of pH in the cascode base bypass are enough to make the output resistance negative near f0. We therefore estimate the partial inductance of three connections of the drawn cell from its path segments. The stability check (`python -m anole.stability`) inserts them, and twice them, into the schematic as series inductors.

| connection | drawn path | inserted in the stability testbench |
|---|---|---|
| bypass | Q2 base strip and stub, the Metal1 base bus to the nearest stitch, the stitch up to the Metal5 strap, the strap down to the bus foot, the foot down to the Metal3 drop, rsil damping resistor, Metal2 island and its stack, TopMetal1 riser to the MIM top plate, then from the MIM bottom plate the Metal5 ground tab up to the Metal5 ground plate | between the MIM bottom plate and GND |
| emitter | Q1 emitter plate and its stack up to TopMetal1, the TopMetal1 plate sideways to where it hands over to TopMetal2, and the TopMetal2 plate on to the ground bar beside RF_OUT | between the Q1 emitters and GND |
| output | Q2 collector strip, its stack up to Metal4, the collector band (Metal4, Metal5 and TopMetal1, taken on Metal5) and the RF_OUT bus (taken on TopMetal2) up to the RF_OUT label | between the Q2 collectors and RF_OUT |

Ground leaves every Q1 row sideways on the TopMetal1 and TopMetal2 plates to the ground bar beside RF_OUT, where GND is labelled. The bypass tab lands on the Metal5 ground plate below the Q1 column.

## Method

Every segment is treated as a straight rectangular bar and given its self partial inductance (Grover, Ruehli):

    L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l]

with mu0 / 2 pi = 0.2 pH per um. The inductance of a connection is the sum over its segments.

- `layout/pa_unit.py` writes `build/pa_unit/paths.json` next to the GDS. It holds one path per row for each connection, taken from the boxes the generator draws. The GDS is the same with and without this output (every layer's shapes were compared).
- Lengths run from the centre of the feature the current leaves to the centre of the feature it enters. A Q2 base strip, for example, counts from its middle to the middle of the base bus.
- A planar segment gives layer, length and width. The thickness is that of the layer in the kit's 2.5D stack.
- A via field is a vertical bar whose cross-section is the drawn footprint (width and depth). Its length is the distance between the mid-planes of the two metals, where a mid-plane lies at the bottom of its metal plus half the thickness.
- The row with the largest sum is taken for each connection, and it carries the whole current of the connection.

Heights and thicknesses are read at run time from the kit's KLayout 2.5D back-end stack, `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/d25/sg13g2_beol.lyd25`. Every `z(...)` line in it gives a layer's name, its bottom (`zstart`) and its thickness (`height`), all in um. The heights are absolute, so a rise is a plain difference and no layer between the two metals enters it. The kit's ITF stack is not used for this, because each dielectric thickness there already includes the metal embedded in it, so adding up the layers between two metals would count the metals twice. The process specification was not read for the heights, because no PDF text tool is installed on this machine.

The file gives these heights for the metals and for GatPoly.

| layer | bottom (um) | top (um) | thickness (um) |
|---|---|---|---|
| GatPoly | 0.40 | 0.54 | 0.14 |
| Metal1 | 1.04 | 1.46 | 0.42 |
| Metal2 | 2.00 | 2.49 | 0.49 |
| Metal3 | 3.03 | 3.52 | 0.49 |
| Metal4 | 4.06 | 4.55 | 0.49 |
| Metal5 | 5.09 | 5.58 | 0.49 |
| TopMetal1 | 6.43 | 8.43 | 2.00 |
| TopMetal2 | 11.23 | 14.23 | 3.00 |

A Metal2 to Metal3 field, for example, is 3.275 - 2.245 = 1.03 um long, and the island stack from Metal2 to TopMetal1 is 7.43 - 2.245 = 5.185 um long. A `z(...)` line that does not parse, a file without such lines, a layer given twice and a layer that a segment asks for but the file lacks each stop the estimate with an error that names the file.

## Results

The figures below are the output of `python -m anole.inductance` on the `build/pa_unit/paths.json` of the 64-emitter core. The first cut read 40.6 pH (bypass, top row), 22.5 pH (emitter, top row) and 20.9 pH (output).

| connection | worst row | L (pH) | rows 0 to 7 (pH) |
|---|---|---|---|
| bypass | row 7 (top) | 59.9 | 24.9, 24.1, 29.0, 34.5, 40.4, 46.6, 53.2, 59.9 |
| emitter | every row alike | 12.1 | 12.1 at every row |
| output | row 7 (top) | 21.0 | 20.6, 15.9, 11.8, 8.8, 9.0, 12.1, 16.2, 21.0 |

Row 0 is the lowest device of each column. A segment given as "A to B" is a via field.

Bypass, row 7:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| base strip and stub | Metal1 | 11.925 | 0.24 | 0.42 | 9.78 |
| stitch to the strap | Metal1 to Metal5 | 4.085 | 1.30 | 1.00 | 1.55 |
| base strap | Metal5 | 52.345 | 3.345 | 0.49 | 40.03 |
| bus foot | Metal3 to Metal5 | 2.06 | 1.30 | 1.00 | 0.55 |
| base drop | Metal3 | 4.42 | 3.345 | 0.49 | 1.35 |
| drop vias | Metal2 to Metal3 | 1.03 | 4.96 | 1.50 | 0.16 |
| resistor pad | Metal2 | 1.18 | 4.96 | 0.49 | 0.16 |
| upper contact vias | Metal1 to Metal2 | 0.995 | 4.96 | 0.26 | 0.14 |
| damping resistor | GatPoly | 1.40 | 4.96 | 0.14 | 0.20 |
| lower contact vias | Metal1 to Metal2 | 0.995 | 4.96 | 0.26 | 0.14 |
| island | Metal2 | 2.38 | 4.96 | 0.49 | 0.42 |
| island stack | Metal2 to TopMetal1 | 5.185 | 4.96 | 3.50 | 1.11 |
| top plate riser | TopMetal1 | 5.32 | 4.96 | 2.00 | 1.29 |
| ground tab | Metal5 | 11.96 | 14.20 | 0.49 | 3.02 |
| total | | | | | 59.9 |

Emitter return, every row:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| emitter stack | Metal2 to TopMetal1 | 5.185 | 14.80 | 1.555 | 0.78 |
| ground plate | TopMetal1 | 9.05 | 7.11 | 2.00 | 2.55 |
| plate to sheet | TopMetal1 to TopMetal2 | 5.30 | 5.00 | 19.945 | 0.74 |
| ground sheet | TopMetal2 | 20.125 | 7.11 | 3.00 | 8.03 |
| total | | | | | 12.1 |

Output, row 7:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| collector stack | Metal1 to Metal4 | 3.055 | 14.80 | 0.96 | 0.43 |
| collector band | Metal5 | 14.225 | 2.725 | 0.49 | 7.77 |
| output bus | TopMetal2 | 25.175 | 4.00 | 3.00 | 12.76 |
| total | | | | | 21.0 |

The Metal5 strap of the Q2 base bus is two thirds of the bypass loop, and it grew with the eight rows. Every Q1 row now sees the same ground path, and each row's share of the plates is taken as one row pitch wide.

## Errors and what is left out

- Mutual terms are left out. In the bypass most segments run one after another in the same direction, so their missing mutual terms make the sum low. Only the riser and the ground tab carry current in opposite directions, 11 um apart, and that term works the other way. A rough filament estimate along the first cut's bypass centre line, run once and not kept in the project, put the net missing term at about +6 pH, so that bypass sum was about 15 % low from this cause. It was not repeated on the 64-emitter core. The emitter and output paths only turn through right angles, so within each of them the missing mutual terms are zero. Coupling between connections is not modelled at all.
- The MIM plates are left out, as is any inductance of the capacitor itself, and `cap_cmim` models none. For comparison, the kit's RF MIM model (`cap_rfcmim`) books 0.353 pH per um of plate length plus 0.49 pH times l/w for the plate, which is 14.3 pH for the 39 um plate.
- Taking the worst row with the whole current errs high, most of all for the output, where eight rows share the bus.
- Parallel layers are left out, so the estimate errs high. The Metal5 strap is taken without the Metal1 bus under it, the collector band on Metal5 alone and the output bus on TopMetal2 alone, while both are stacks.
- A via field is taken as a solid bar of its footprint, which errs low, because the vias fill only part of it. The contacts from the poly resistor to Metal1 are left out (about 0.1 pH each).
- The formula assumes a bar much longer than its cross-section. With the thickness set to zero it stays within 8 % of a numerical integration of a thin tape on every planar segment here (run once, not kept). Via fields that are wider than they are tall lie outside its range, and for the 14.8 um wide fields the figure even grows as the field gets shorter. For the emitter and collector vias it gives six to seven times the thin-tape figure (run once, not kept), but no such field exceeds 0.6 pH.
- The device wiring inside the npn13G2 PCell is counted only where it is drawn in Metal1 along the path (the base strip). The emitter and collector fingers are left out.

Note that these errors do not all point to the safe side in the stability check. The emitter inductance degenerates Q1, lowers the gain and raises mu, so an emitter estimate that is too high makes the check optimistic. The bypass inductance is the term that drives Re(Zout) negative.

## Use in the stability check

The check reads `build/pa_unit/paths.json` through `anole.inductance` and rewrites a copy of the schematic netlist with the three inductors, lossless to avoid crediting them with damping. It runs the three RF corners at 0x, 1x and 2x the estimates and at the quiescent current and every drive current of the design inputs, and judges 1x and 2x only. Each run has its own folder under `build/stability/` (for example `typical-1x-11mA`).

- VB2 comes from an ideal source through a 1 uH choke with the bench Q at f0, so that the bypass alone grounds the cascode base at RF. With VB2 tied straight to its source, 1x and 2x of the bypass inductance alone left the least mu and the least Re(Zout) unchanged at typical (7.6 mA and 60 mA).
- VB1 is set by a DC sweep so that the collector current meets its target within 2 %.
- Ports 1 and 2 sit at RF_IN and RF_OUT behind ideal bias tees (1 uH feed, 1 nF block, each with Q = bench_q at f0). The S-parameter sweep runs from 1 GHz to 100 GHz in 100 points.
- mu is the load-side Edwards-Sinsky factor of ports 1 and 2. Zout is computed from the same S-parameters with RF_IN terminated by the source resistance through `input_match` of `build/pa_unit/bench.inc`, whose reflection is taken from a third port on a separate copy of the match.
- A run passes when mu > 1 and Re(Zout) > 0 at every frequency. Zout from the S-parameters was compared once with a direct AC current injection at RF_OUT (typical, 1x, 7.6 mA), and the two agreed to 0.01 ohm.
