# Connection inductance of pa_unit

Extraction of pa_unit gives capacitance and resistance but no inductance, and a few tens of pH in the cascode base bypass are enough to make the output resistance negative near f0. We therefore estimate the partial inductance of three connections of the drawn cell from its path segments. The stability check (`python -m anole.stability`) inserts them, and twice them, into the schematic as series inductors.

| connection | drawn path | inserted in the stability testbench |
|---|---|---|
| bypass | Q2 base strip and stub, Metal1 base bus with its Metal3 strap, Metal3 drop, rsil damping resistor, Metal2 island and its stack, TopMetal1 riser to the MIM top plate, then from the MIM bottom plate the Metal5 ground tab and its stack down to the Metal3 ground plate | between the MIM bottom plate and GND |
| emitter | Q1 emitter plate, its Via2 field and the Metal3 ground plate down to the ground join | between the Q1 emitters and GND |
| output | Q2 collector strip, its Via1 field, the Metal2 collector strap and the Metal2 level of the RF_OUT bus up to the RF_OUT label | between the Q2 collectors and RF_OUT |

Ground leaves the cell at the ground join, the Metal3 to Metal5 stack below the emitter column where the bypass tab lands. It is the only place where ground reaches above Metal3 today.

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

The figures below are the output of `python -m anole.inductance` on the `build/pa_unit/paths.json` of the present layout.

| connection | worst row | L (pH) | rows 0 to 5 (pH) |
|---|---|---|---|
| bypass | row 5 (top) | 40.6 | 14.3, 18.0, 22.9, 28.4, 34.3, 40.6 |
| emitter | row 5 (top) | 22.5 | 3.0, 6.0, 9.6, 13.6, 17.9, 22.5 |
| output | row 0 (bottom, row 5 equal) | 20.9 | 20.9, 16.2, 12.5, 12.5, 16.2, 20.9 |

Row 0 is the lowest device of each column. A segment given as "A to B" is a via field.

Bypass, row 5:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| base strip and stub | Metal1 | 8.725 | 0.24 | 0.42 | 6.62 |
| bus foot | Metal1 to Metal3 | 2.025 | 1.30 | 1.00 | 0.53 |
| base strap | Metal3 | 38.27 | 3.345 | 0.49 | 26.91 |
| base drop | Metal3 | 3.92 | 3.345 | 0.49 | 1.12 |
| drop vias | Metal2 to Metal3 | 1.03 | 4.96 | 1.50 | 0.16 |
| resistor pad | Metal2 | 1.18 | 4.96 | 0.49 | 0.16 |
| upper contact vias | Metal1 to Metal2 | 0.995 | 4.96 | 0.26 | 0.14 |
| damping resistor | GatPoly | 1.40 | 4.96 | 0.14 | 0.20 |
| lower contact vias | Metal1 to Metal2 | 0.995 | 4.96 | 0.26 | 0.14 |
| island | Metal2 | 2.38 | 4.96 | 0.49 | 0.42 |
| island stack | Metal2 to TopMetal1 | 5.185 | 4.96 | 3.50 | 1.11 |
| top plate riser | TopMetal1 | 5.32 | 4.96 | 2.00 | 1.29 |
| ground tab | Metal5 | 6.53 | 14.20 | 0.49 | 1.16 |
| tab to ground plate | Metal3 to Metal5 | 2.06 | 14.80 | 10.86 | 0.60 |
| total | | | | | 40.6 |

Emitter return, row 5:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| emitter vias | Metal2 to Metal3 | 1.03 | 14.80 | 1.555 | 0.41 |
| ground plate | Metal3 | 46.50 | 14.80 | 0.49 | 22.13 |
| total | | | | | 22.5 |

Output, row 0:

| segment | layer | l (um) | w (um) | t (um) | L (pH) |
|---|---|---|---|---|---|
| collector vias | Metal1 to Metal2 | 0.995 | 14.80 | 0.44 | 0.38 |
| collector strap | Metal2 | 14.225 | 0.44 | 0.49 | 11.20 |
| output bus | Metal2 | 17.775 | 4.00 | 0.49 | 9.33 |
| total | | | | | 20.9 |

The Metal3 strap of the Q2 base bus is two thirds of the bypass loop, and the top Q1 row sees about seven and a half times the ground inductance of the bottom row, against the layout rule that every row sees the same return.

## Errors and what is left out

- Mutual terms are left out. In the bypass most segments run one after another in the same direction, so their missing mutual terms make the sum low. Only the riser and the ground tab carry current in opposite directions, 11 um apart, and that term works the other way. A rough filament estimate along the bypass centre line, run once and not kept in the project, put the net missing term at about +6 pH, so the bypass sum is about 15 % low from this cause. The emitter and output paths only turn through right angles, so within each of them the missing mutual terms are zero. Coupling between connections is not modelled at all.
- The MIM plates are left out, as is any inductance of the capacitor itself, and `cap_cmim` models none. For comparison, the kit's RF MIM model (`cap_rfcmim`) books 0.353 pH per um of plate length plus 0.49 pH times l/w for the plate, which is 14.3 pH for the 39 um plate.
- Taking the worst row with the whole current errs high, most of all for the emitter return and the output, where six rows share the plate, the straps and the bus.
- Parallel layers are left out, so the estimate errs high. The Metal3 strap is taken without the Metal1 bus under it, and the output bus is taken on Metal2 alone, while it is a stack up to TopMetal2.
- A via field is taken as a solid bar of its footprint, which errs low, because the vias fill only part of it. The contacts from the poly resistor to Metal1 are left out (about 0.1 pH each).
- The formula assumes a bar much longer than its cross-section. With the thickness set to zero it stays within 8 % of a numerical integration of a thin tape on every planar segment here (run once, not kept). Via fields that are wider than they are tall lie outside its range, and for the 14.8 um wide fields the figure even grows as the field gets shorter. For the emitter and collector vias it gives six to seven times the thin-tape figure (run once, not kept), but no such field exceeds 0.6 pH.
- The device wiring inside the npn13G2 PCell is counted only where it is drawn in Metal1 along the path (the base strip). The emitter and collector fingers are left out.

Note that these errors do not all point to the safe side in the stability check. The emitter inductance degenerates Q1, lowers the gain and raises mu, so an emitter estimate that is too high makes the check optimistic. The bypass inductance is the term that drives Re(Zout) negative.

## Use in the stability check

The check reads `build/pa_unit/paths.json` through `anole.inductance` and rewrites a copy of the schematic netlist with the three inductors, lossless to avoid crediting them with damping. It runs the three RF corners at 0x, 1x and 2x the estimates and at the quiescent current and every drive current of the design inputs, and judges 1x and 2x only. Each run has its own folder under `build/stability/` (for example `typical-1x-7.6mA`).

- VB2 comes from an ideal source through a 1 uH choke with the bench Q at f0, so that the bypass alone grounds the cascode base at RF. With VB2 tied straight to its source, 1x and 2x of the bypass inductance alone left the least mu and the least Re(Zout) unchanged at typical (7.6 mA and 60 mA).
- VB1 is set by a DC sweep so that the collector current meets its target within 2 %.
- Ports 1 and 2 sit at RF_IN and RF_OUT behind ideal bias tees (1 uH feed, 1 nF block, each with Q = bench_q at f0). The S-parameter sweep runs from 1 GHz to 100 GHz in 100 points.
- mu is the load-side Edwards-Sinsky factor of ports 1 and 2. Zout is computed from the same S-parameters with RF_IN terminated by the source resistance through `input_match` of `build/pa_unit/bench.inc`, whose reflection is taken from a third port on a separate copy of the match.
- A run passes when mu > 1 and Re(Zout) > 0 at every frequency. Zout from the S-parameters was compared once with a direct AC current injection at RF_OUT (typical, 1x, 7.6 mA), and the two agreed to 0.01 ohm.
