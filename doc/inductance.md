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
- The MIM plates are left out of the path estimate, as is any inductance of the capacitor itself, and `cap_cmim` models none. The kit's RF MIM model (`cap_rfcmim`) books 0.353 pH per um of plate length plus 0.49 pH times l/w for the plate, which is 14.3 pH for the 39 um plate. The loop check below adds that term; the stability check does not.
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

## Loop limit

`python -m anole.loopcheck`, run by `make test`, adds to the bypass path's estimate the plate inductance that the kit's RF MIM model books for the bypass MIM, with the coefficients read from the `lplate_val` line of the kit's `capacitors_mod.lib`, and requires the sum to stay under `bypass.loop_limit_ph` of the design inputs. That limit, 8 pH, is the largest loop at which the drawn network (2.29 pF behind the 5 um x 1 um rsil) keeps Re(Zout) > 0 from 1 GHz to 100 GHz at every RF corner in the bypass study (`doc/bypass_study.md`). On the 64-emitter core it read 59.9 + 14.3 = 74.2 pH and on the sized 56-emitter cell it reads 53.2 + 14.3 = 67.4 pH (runs of 2026-12-20), and the check stands OPEN on `release1:loadpull:corners:bypass_loop`. The plate term was compared with a calculation from the model card: 0.353158 x 39 + 0.485684 x 39 / 39 = 14.26 pH (`tests/test_loopcheck.py`).

## Wiring resistance

Magic extraction in sign-off joins every npn13G2 pin straight to the main node of its net (`X4 mid b1 GND GND npn13g2 nx=8` in `build/extracted/pa_unit.spice`), so the extracted cell holds no resistance between a device and its wiring, and no inductance. `python -m anole.wiring` estimates the DC resistance of the current paths that the layout generator writes into `build/pa_unit/currents.json`, from the GDS. With `--loadpull` it also runs the load-pull bench at typical on the extracted cell, once as extracted and once with these resistances in series with the device pins and with the connection inductances above.

### Method

- A metal leg is an axis-parallel run on one or more metals in parallel. The cross-section of each metal across the run is read every 0.01 um with the functions of the density check, and R = sum of dx / (sum over metals of w / R_sheet), with the trapezoid rule between two positions.
- A cut leg is R_cut / n, where n counts the cuts wholly inside the leg's box.
- A path is the sum of its legs.

| layer | R_sheet (ohm/sq) | cut | R_cut (ohm) | ITF line |
|---|---|---|---|---|
| Metal1 | 0.110 | Via1 | 9 | 50 |
| Metal2 to Metal5 | 0.088 | Via2, Via3, Via4 | 9 | 49, 48, 47 |
| TopMetal1 | 0.018 | TopVia1 | 2.2 | 46 |
| TopMetal2 | 0.011 | TopVia2 | 1.1 | 45 |

The sheet resistances are the typical figures of the SG13G2 process specification. The kit's KLayout resistor extraction deck (`libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs`, lines 65 to 71) gives the same figures but no cut resistance, and names the kit's ITF as its source. The cut resistances are therefore read at run time from `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` (the `RPV` of each `VIA` line, ohm per cut). Magic's extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`, lines 92 to 97) give the same values in milliohm. Cont is not read, because the ITF gives it twice (17 ohm to Activ, 15 ohm to GatPoly) and no current path uses it. A missing or garbled `VIA` line, a cut without a figure, a metal without a sheet resistance and a run that leaves its metals each stop the tool.

### From paths to device pins

| device pin | paths of row i |
|---|---|
| Q1 emitter | Q1 emitter row i (Via2 to TopVia1 over the emitter plate), then the ground plate that the row ends nearest to |
| Q1 collector and Q2 emitter | Q1 collector row i (Via1 landing, Metal2 and Metal3 band, Via2 feed), half at each pin |
| Q1 base | Q1 base row i (the stacked base bus from the DC block's landing, then the Metal1 stub) |
| Q2 collector | Q2 collector row i (Via1 to Via3 island, the band on Metal4, Metal5 and TopMetal1, TopVia2 into the bus), then the RF_OUT bus half that it taps |
| Q2 base | Q2 base row i (the Metal1 stub, then the Metal1 base bus down to its foot) |

A conductor that carries several rows counts once for each row it carries at each point. A ground plate therefore counts three times (the top one twice), the RF_OUT bus counts from a row's tap to the port with the number of rows beyond each point, and a base bus counts likewise from a row to its landing or foot. The figure of a row is then the DC drop at its pin per unit device current when every device of its kind carries the same current. It can stand as one series resistor per pin in the extracted netlist, where all devices of a kind share their nodes. The extracted netlist does not say which instance sits in which row, so the rows are given to the Q1 and Q2 instances in file order. With the mid node split per row, a Q1 and the Q2 on its mid node may then carry the figures of two different rows, which mixes rows but keeps every figure once.

### Results

The figures below are the output of `python -m anole.wiring` on the views that `make views` built from the working tree. They are equivalent series resistances in mohm.

| row | Q1 emitter | Q1 collector to Q2 emitter | Q1 base | Q2 collector | Q2 base |
|---|---|---|---|---|---|
| 0 | 528.0 | 187.0 | 449.0 | 702.3 | 1249 |
| 1 | 528.0 | 187.0 | 351.5 | 695.0 | 2223 |
| 2 | 545.2 | 187.0 | 203.7 | 680.3 | 3057 |
| 3 | 530.4 | 187.0 | 160.0 | 612.5 | 3753 |
| 4 | 530.4 | 187.0 | 108.3 | 664.0 | 4309 |
| 5 | 538.3 | 187.0 | 151.8 | 686.0 | 4727 |
| 6 | 456.9 | 187.0 | 180.9 | 700.7 | 5005 |
| 7 | 456.9 | 187.0 | 267.8 | 799.7 | 5144 |
| worst | row 2 | every row alike | row 0 | row 7 | row 7 |

- The emitter vias dominate Q1's emitter. Via2, Via3 and Via4 each hold 93 cuts over the 14.8 um x 1.555 um emitter plate, 96.8 mohm per layer. TopVia1 holds 64 to 128 cuts per row pitch. The TopVia2 field of a ground plate (20 cuts, 55 mohm) is three quarters of the plate's 73.5 mohm.
- In Q2's collector the Via1 to Via3 islands hold 62 cuts per layer (145 mohm each), and the TopVia2 entry into the bus only 4 to 8 cuts (275 mohm at row 7). The bus adds 12 mohm at row 3, next to the port, and 61 mohm at row 7.
- Q1's base bus is 1.3 um wide on Metal1 to Metal5 (14 mohm per um) except alongside the DC block, where the block's Metal5 arm widens it. Row 0, the furthest below the arm, is the worst.
- Q2's base bus is taken on Metal1 and its stitched Metal5 strap together. On Metal1 alone it read about four times as much (4170 mohm at row 0 and 20490 mohm at row 7 in the first run of the tool).

### Hand calculation

Q1 emitter, row 0. The generator's Via2 array (0.19 um cuts at 0.48 um pitch, 0.06 um margin) fits 31 columns into 14.68 um and 3 rows into 1.435 um, 93 cuts, so each of the three via layers is 9 / 93 = 96.8 mohm, 290.3 mohm in all. TopVia1 is 2.2 / 128 = 17.2 mohm, with the count taken from the GDS. Ground plate 0 serves rows 0 to 2. Its TopMetal1 run of 9.05 um over 19.945 um is 0.018 x 9.05 / 19.945 = 8.17 mohm. Its TopVia2 field of 5.0 um x 19.945 um holds 2 x 10 cuts (1.96 um pitch, 0.5 um margin), 1.1 / 20 = 55.0 mohm. Its TopMetal2 run of 20.125 um over 19.945 um is 11.10 mohm. Three rows give 3 x 74.27 = 222.8 mohm, and the row totals 530.3 mohm. The tool reads 528.0 mohm, 0.4 % lower, because the TopMetal2 cross-section takes the ground bar's length where the run meets the bar.

Q2 base, row 7, the bus leg. The Metal1 bus is 1.3 um wide, 84.6 mohm per um, and the Metal5 strap over it 3.345 um wide, 26.3 mohm per um, so the two in parallel are 20.1 mohm per um. The foot lies 5.775 um below row 0 and the rows are 7.11 um apart, so the length weighted by the rows carried is 5.775 x 8 + 7.11 x (7 + 6 + ... + 1) = 245.3 um, or 4.92 ohm. The tool reads 5.14 ohm for the row, of which the Metal1 stub is about 0.34 ohm, so 4.80 ohm for the leg, 2.4 % lower, because the cross-section takes each stub's and stitch's length where it joins the bus. On Metal1 alone, in the first run of the tool, the same sum gave 20.75 ohm by hand against 20.15 ohm.

### Load-pull with the wiring

`python -m anole.wiring --loadpull` rewrites a copy of the extracted netlist. Each npn13G2 pin gets its row's resistor, the Q1 emitters meet at one node that returns to GND through the emitter inductance, the Q2 collectors meet at one node that reaches RF_OUT through the output inductance, and the bypass inductance sits between the bypass MIM and its extracted ground node. It then runs `benches/loadpull.sp` at typical through `anole.spice.bench` with one thread, once on the plain extracted netlist and once on the copy, and reads each run folder with the bench's post script `anole.loadpull`. `--parts resistance` and `--parts inductance` add only one of the two. Each run has its own folder under `build/wiring/`, which holds the cell netlist, the deck, the ngspice log and the post script's log.

| figure | extracted | with resistance | with inductance | with both |
|---|---|---|---|---|
| run folder | `typical-extracted` | `typical-resistance` | `typical-inductance` | `typical-wiring` |
| gain at the first step, peak_y1 (dB) | 13.45 | 13.27 | no figure | no figure |
| gain at the first step, peak_y2 (dB) | 13.48 | 13.42 | no figure | no figure |
| OP1dB (dBm) | 16.45 | 15.71 | no figure | no figure |
| Psat (dBm) | 17.63 | 17.13 | no figure | no figure |
| peak efficiency (%) | 41.35 | 39.59 | no figure | no figure |
| back-off efficiency (%) | 21.68 | 18.58 | no figure | no figure |

The extracted column is a second simulation of the sign-off figures at typical, and it reads the same as `signoff run` on this tree (16.45 dBm, 41.35 % and 21.68 %). The wiring costs 0.74 dB of OP1dB, 1.76 points of peak efficiency and 3.10 points of back-off efficiency at typical, most of it in Q2's base. In a first run of the tool, which took Q2's base bus on Metal1 alone (about four times its resistance), OP1dB fell to 8.78 dBm, because the gain dip of peak_y1 at low drive deepened from 0.66 dB to 1.01 dB and so passed the 1 dB mark early. The post script takes the first crossing, so a dip near 1 dB moves OP1dB by several dB.

With the connection inductances the load-pull gives no figure, and the cell oscillates.

- With inductance only (`--parts inductance`), ngspice aborts the transient, and in the first run of the tool on the views with the mid bus the post script refused the back-off load, whose output held -0.9 dBc between the harmonics of f0 from the first step, while the peak-power loads rose to 16.1 and 19.6 dB of gain and saturated near 5 dBm.
- With both (`--parts both`), the post script refuses the back-off load, whose output holds +4.8 dBc between the harmonics of f0 at its third step. In the first run of the tool ngspice aborted that transient at 32 ns.
- In the first runs, the bypass inductance alone (`typical-bypass-only`) did the same, with -0.7 dBc at the back-off load. Without it, with the emitter and output inductances only (`typical-inductance-no-bypass`), the peak-power loads read 12.22 and 12.44 dB and 16.54 dBm Psat, and the back-off transient aborted as above.

This is the load-pull carrying the inductances that the open item `release1:loadpull:corners:stability_under_drive` of `signoff/pending` lacks, here at typical only. It agrees with the negative Re(Zout) that the stability check finds at 1x on the schematic (`release1:loadpull:corners:stability_with_inductance`). The four diagnostic runs named above (`typical-resistance-no-q2-base`, `typical-resistance-strap`, `typical-bypass-only`, `typical-inductance-no-bypass`) were made once by a script that is not kept. It called `anole.wiring.rewrite` with 1 mohm for each resistor and 0.001 pH for each inductor that it left out. Two more made with it, `typical-wiring-strap` and `typical-wiring-no-q2-base`, carry both parts with the strap and without Q2's base resistor, and give no figure either (the back-off load oscillates at 6.0 dBc in the first, ngspice aborts in the second). Their folders hold the netlists that ran.

### What is left out

- The figures are DC resistances at the typical sheet resistance, with no temperature coefficient. At 28 GHz the skin depth in aluminium is about 0.5 um, so TopMetal1 (2 um) and TopMetal2 (3 um) carry RF current in less than their thickness and their RF resistance is higher.
- Where another conductor meets the run (a Q2 collector band at the RF_OUT bus, a stub or stitch at a base bus, the mid bus under a Q1 collector band in the first runs), the cross-section takes that conductor's length, so the leg reads low. With each metal's width capped at its median along the run (run once on the views with the mid bus, not kept), the Q1 collector band read 66.5 instead of 53.6 mohm and the RF_OUT bus halves 31.7 and 33.1 instead of 24.9 and 26.4 mohm.
- A via field is taken as every cut carrying the same current, and a metal run as current spread over its whole cross-section. Crowding where the current turns at the ends of a leg is left out, and so is the vertical resistance of the metal between two via layers. Both make the figures low.
- The wiring inside the npn13G2 PCell (up to its Metal2 emitter plate and its Metal1 strips) is not in any path.
- Magic's own resistors between the RF_OUT label points stay in the netlist, so part of the RF_OUT bus (up to 61 mohm of a Q2 collector figure) may count twice.
- One resistor per pin on shared nodes gives each device the right DC drop when all devices carry the same current. It leaves out the coupling between rows through a shared conductor and any difference in current between rows.
- The Q1 collector band is split evenly between the Q1 collector and the Q2 emitter. Only their sum comes from the drawing.
