# Unconditional stability of pa_unit

The cell is conditionally stable. On the extracted 64-emitter core the smallsignal bench reads a least load-side mu of 0.64, 0.68 and 0.59 at typical, slow_hot and fast_cold, and with the connection inductances of "Connection inductance of pa_unit" inserted the cell's output turns negative near f0 and the load-pull oscillates ("Connection inductance of pa_unit", section "Load-pull with the wiring"). The stretch row asks for mu > 1. This note records attempts at it on the extracted cell, with ideal elements in a bench, and weighs each against the binding rows: gain (>= 14 dB), peak efficiency (>= 40 %) and OP1dB (>= 15 dBm), which today read 9.24 dB, 36.94 % and 14.19 dBm at slow_hot. An element that costs a binding row is not placed in the cell for mu.

## What was run

`python -m anole.attempts --jobs 4 --loadpull --out build/attempts/table.txt` on the views in `build/` (the extracted netlist `build/extracted/pa_unit.spice` and the bench networks `build/pa_unit/bench.inc`, neither rebuilt). The 48 small-signal runs and 8 load-pulls took 12 min on 4 jobs, one thread per ngspice run.

- Each attempt edits a copy of the extracted netlist inside `.subckt pa_unit`. The added resistors, capacitors and the one inductor are ideal bench elements, not kit devices. The capacitors and the inductor are lossless (Q infinite), since each sits in series with its own damping resistor. The resistors follow neither the resistor corner nor temperature.
- With inductance (1x), the three connection inductances are inserted by the rewrite of `anole.wiring` with the inductance part only, the same netlist that `python -m anole.wiring --loadpull --parts inductance` runs: 59.9 pH between the bypass MIM and its extracted ground node, 12.1 pH from the Q1 emitters to GND and 21.6 pH from the Q2 collectors to RF_OUT. The added elements go in after the rewrite, so an element at RF_OUT sits at the port side of the output inductance.
- Small signal: `benches/smallsignal.sp` through `anole.spice.bench` at each corner, with the edit in both of its cells. The least mu is the load-side factor of the second cell between 50 ohm ports, 1 to 100 GHz in 1 GHz steps, read by the bench's own post script. The source-side mu and the largest |S22| come from the same table. The gain is the deck's gain into peak_y1.
- The bench networks were not re-sized for any attempt. An element at the output therefore adds its admittance to today's load at the intrinsic collector.
- Load-pull: `benches/loadpull.sp` at slow_hot on the extracted cell without inductance, through `anole.wiring.loadpull`, once per attempt. Peak efficiency and OP1dB are the worse of the two peak-power loads, as in sign-off.
- Q1 carries the quiescent 11 mA of the design inputs in every run.

Every run has its own folder under `build/attempts/`, named `<attempt>-<corner>-<0x or 1x>` for small signal and `<attempt>-slow_hot-loadpull` for the load-pull. Each holds the cell netlist, the deck and the ngspice log.

## Attempts

| attempt | added to the cell | why |
|---|---|---|
| as-drawn | nothing | reference |
| study | 202 ohm + 1 pF from RF_OUT to GND, 797 ohm + 2 pF from b1 (the node of the Q1 bases) to GND | the cheapest combination that the schematic study found |
| study-byp5 | the same, and 1.8 ohm in series with the bypass MIM, so that the rsil and the resistor make 5.0 ohm at typical | the same with more bypass damping |
| leg | 5 ohm + 2 pF from VB2 (the Q2 base bus) to GND, with no loop of its own | damps the bypass resonance at the cascode base |
| leg-20pH | the same leg with 20 pH in series | how much loop the leg tolerates |
| leg-out | the leg without loop, and 100 ohm + 1 pF from RF_OUT to GND | damps the band below f0 that the leg leaves |
| q2-base-r | 16 ohm in series with each of the eight Q2 bases | the usual cure for an inductive cascode base |
| mid-shunt | 60 ohm + 1 pF from each of the eight mid nodes to GND | loads the cascode mid node |

The leg was chosen from what the cell as drawn shows with the loop. The 59.9 pH loop resonates with the 2.29 pF MIM at 13.6 GHz, and above that the cascode base is inductive. Through Q2's base-collector capacitance an inductive base gives the output a negative conductance, so |S22| of the cell with a 50 ohm source exceeds 1 from 14 to 39 GHz at typical, peaking at 1.108 at 27 GHz (`as-drawn-typical-1x`). A resistive path from the base bus to ground that stays resistive through that band removes the cause rather than loading the output. The output branch of leg-out was then chosen because the leg leaves only the band of 7 to 9 GHz, where the cell has 20 dB of gain between nearly lossless ports. In scratch runs (not kept) with the leg, a shunt of 100 or 50 ohm with 2 pF at b1 reached only 0.81 to 0.87 at fast_cold, so the damping went to the output. The mid-node shunt and the Q2 base resistors are the other two candidates from the physics, and they were run to close them out.

## Results

Least load-side mu with the frequency in GHz, and the gain into peak_y1 without inductance:

| attempt | typical 0x | slow_hot 0x | fast_cold 0x | typical 1x | slow_hot 1x | fast_cold 1x | gain typical (dB) | gain slow_hot (dB) | mu > 1 |
|---|---|---|---|---|---|---|---|---|---|
| as-drawn | 0.638 @ 7 | 0.679 @ 6 | 0.588 @ 7 | 0.681 @ 23 | 0.733 @ 15 | 0.612 @ 28 | 13.11 | 9.70 | no |
| study | 0.861 @ 11 | 0.917 @ 10 | 0.789 @ 11 | 0.707 @ 28 | 0.783 @ 25 | 0.622 @ 31 | 12.22 | 8.86 | no |
| study-byp5 | 0.795 @ 10 | 0.858 @ 10 | 0.717 @ 11 | 0.747 @ 24 | 0.810 @ 21 | 0.675 @ 27 | 11.85 | 8.39 | no |
| leg | 0.756 @ 8 | 0.789 @ 7 | 0.710 @ 9 | 0.824 @ 7 | 0.834 @ 7 | 0.817 @ 8 | 14.19 | 11.05 | no |
| leg-20pH | 0.757 @ 8 | 0.790 @ 7 | 0.710 @ 9 | 0.826 @ 7 | 0.836 @ 7 | 0.818 @ 8 | 14.87 | 11.68 | no |
| leg-out | 1.040 @ 90 | 1.051 @ 100 | 1.028 @ 60 | 1.036 @ 39 | 1.058 @ 39 | 1.010 @ 40 | 12.31 | 9.26 | yes |
| q2-base-r | 0.583 @ 7 | 0.628 @ 7 | 0.528 @ 8 | 0.664 @ 9 | 0.682 @ 8 | 0.635 @ 21 | 12.73 | 9.20 | no |
| mid-shunt | 1.018 @ 12 | 1.066 @ 11 | 0.948 @ 12 | 0.840 @ 22 | 0.901 @ 20 | 0.771 @ 24 | 8.85 | 5.11 | no |

Load-pull at slow_hot, extracted cell without inductance:

| attempt | peak efficiency (%) | OP1dB (dBm) | gain at the first step, peak_y1 (dB) |
|---|---|---|---|
| as-drawn | 36.94 | 14.19 | 10.08 |
| study | 31.79 | 13.99 | 9.22 |
| study-byp5 | 28.76 | 13.00 | 8.91 |
| leg | 44.82 | 16.91 | 11.09 |
| leg-20pH | 45.83 | 16.78 | 11.66 |
| leg-out | 33.95 | 15.94 | 9.30 |
| q2-base-r | 31.59 | 5.00 | 9.57 |
| mid-shunt | 22.01 | 13.58 | 5.66 |

The load-pull figures of as-drawn are those of sign-off at slow_hot (36.94 % and 14.19 dBm). The OP1dB of q2-base-r comes from a gain dip of 1.05 dB at -1 dBm available, after which the gain holds flat to 4 dBm. The post script takes the first crossing, so that figure says more about the dip than about compression.

Least source-side mu with the frequency in GHz, and the largest |S22| over the three corners with the inductances:

| attempt | typical 0x | slow_hot 0x | fast_cold 0x | typical 1x | slow_hot 1x | fast_cold 1x | largest \|S22\|, 1x |
|---|---|---|---|---|---|---|---|
| as-drawn | 0.483 @ 7 | 0.481 @ 6 | 0.480 @ 8 | -1.447 @ 21 | -1.366 @ 23 | -1.453 @ 21 | 1.144 @ 28 |
| study | 0.885 @ 13 | 0.928 @ 12 | 0.831 @ 15 | -1.415 @ 28 | -0.786 @ 29 | -1.399 @ 32 | 1.115 @ 32 |
| study-byp5 | 0.831 @ 13 | 0.880 @ 11 | 0.770 @ 14 | -0.401 @ 29 | 0.176 @ 27 | -0.951 @ 32 | 1.057 @ 31 |
| leg | 0.513 @ 8 | 0.533 @ 6 | 0.483 @ 11 | 0.391 @ 17 | 0.482 @ 14 | 0.322 @ 19 | 0.969 @ 20 |
| leg-20pH | -0.070 @ 38 | 0.341 @ 32 | -0.486 @ 43 | -1.216 @ 43 | -0.518 @ 41 | -1.361 @ 43 | 1.043 @ 57 |
| leg-out | 1.094 @ 18 | 1.134 @ 14 | 1.042 @ 23 | 1.102 @ 30 | 1.162 @ 25 | 1.027 @ 37 | 0.910 @ 65 |
| q2-base-r | 0.400 @ 8 | 0.403 @ 7 | 0.393 @ 9 | -1.327 @ 25 | -0.700 @ 24 | -1.477 @ 23 | 1.101 @ 27 |
| mid-shunt | 1.019 @ 11 | 1.073 @ 10 | 0.951 @ 13 | -1.451 @ 22 | -1.234 @ 23 | -1.512 @ 20 | 1.129 @ 26 |

The deck's gain into peak_y1 is a nominal run without mismatch samples, so today's cell reads 9.70 dB there against the 9.24 dB that sign-off books for the worst of its ten samples. The difference between attempts is what counts.

## Analysis

The cell as drawn has two separate problems.

- Without inductance the least mu lies at 6 to 8 GHz. There the cell has 21 dB of gain between ports that reflect 0.80 and 0.89 at typical, so the load plane holds unstable points close to the centre. This is potential instability, and only loss in that band cures it.
- With the drawn loop the least load-side mu moves to 15 to 28 GHz, but it understates the problem. |S22| exceeds 1 at every corner (1.069 to 1.144) and the source-side mu falls to -1.37 to -1.45. The cell's output is negative into a 50 ohm source from 14 GHz up, f0 included, which agrees with the negative Re(Zout) of the stability check on the schematic. We therefore give the source-side figure as well. Both factors exceed 1 together or not at all, so the verdict does not depend on the side.

Neither the study's combination nor its variant with more bypass damping touches the second problem. With the loop, |S22| still peaks at 1.115 (study) and 1.057 (study-byp5) at fast_cold, and their least mu at 1x stays at 0.62 and 0.68. Without inductance the study lifts mu to 0.79 to 0.92. The schematic study reached mu > 1 only with its damped 9.14 pF bypass in place, and this attempt keeps today's bypass. Its output branch costs 5.15 points of peak efficiency at slow_hot. More bypass damping lowers mu without inductance, and study-byp5 costs 8.18 points against the cell as drawn. Series resistance in the Q2 bases adds to the bypass resistance and makes every figure worse, as the series resistors of "Cascode base bypass of pa_unit" did.

The leg cures the second problem. With it, |S22| stays at or below 0.969 at every corner with the loop, and the least mu with the loop rises to 0.82 to 0.83, now set at 7 to 8 GHz, the first problem. The leg needs a short loop of its own. With 20 pH in series it resonates with its 2 pF near 25 GHz and is inductive above. Its load-side mu is then the same as without the loop, but |S22| exceeds 1 near 38 GHz at typical and fast_cold even without the cell's inductances (1.009 at 39 GHz, `leg-20pH-fast_cold-0x`), and up to 1.043 at 57 GHz with them (`leg-20pH-fast_cold-1x`). A leg drawn beside today's MIM would share its 59.9 pH loop, which "Cascode base bypass of pa_unit" found to buy nothing. A loop between 0 and 20 pH was not run.

The leg also raises gain by 1.08 dB at typical and 1.35 dB at slow_hot, peak efficiency at slow_hot by 7.88 points and OP1dB by 2.72 dB (`leg-slow_hot-loadpull`), which would meet the efficiency and compression rows at slow_hot. Gain still misses. The reason is in the extracted bypass. Between VB2 and the rsil the extracted netlist holds 2.48 ohm of Magic's wiring, and between the rsil and the MIM plate 2.70 ohm, so with 0.2 ohm on its ground side the bypass reads about 8.6 ohm in series with 2.29 pF at typical, where the rsil alone is 3.19 ohm. In parallel with it the leg brings the base impedance at f0 from about 8.6 - j2.5 ohm down to 3.2 - j1.5 ohm. A check run with those five Magic resistors set to 1 mohm and no leg (folders `check-bypass-wiring-slow_hot-0x` and `check-bypass-wiring-slow_hot-loadpull`, made once by a script that is not kept, with the netlist that ran in each folder) reads 10.74 dB into peak_y1, 43.50 % peak efficiency and 17.08 dBm OP1dB at slow_hot, and a least mu of 0.806 at 5 GHz. Most of what the leg gains is therefore what the extracted bypass wiring costs. Magic joins the device pins at the main node of each net ("Connection inductance of pa_unit", section "Wiring resistance"), so how much of the 5.2 ohm the RF current of the Q2 bases really crosses was not checked.

Only leg-out reaches mu > 1, at every corner with and without inductance. The best figure is its least mu of 1.010 at 40 GHz at fast_cold with the inductances (`leg-out-fast_cold-1x`), and the source-side mu agrees (1.027 at 37 GHz). Its output branch takes about 10 mS at f0 against the 38.9 mS of the load, a fifth of the output power. Against the leg alone it costs 1.88 dB of gain at typical and 1.79 dB at slow_hot, 10.87 points of peak efficiency and 0.97 dB of OP1dB. Against the cell as drawn it still costs 0.80 and 0.44 dB of gain and 2.99 points of peak efficiency. A lighter branch (150 or 200 ohm with the leg) missed mu > 1 at fast_cold in scratch runs (not kept), 0.974 and 0.920 without inductance.

The mid-node shunt reaches mu > 1 without inductance at typical and slow_hot (1.018 and 1.066) but not at fast_cold, leaves the output negative with the loop, and costs 4.26 dB of gain at typical and 14.93 points of peak efficiency.

## Conclusion

mu > 1 is out of reach at a cost that the binding rows allow. The only attempt that reached it, leg-out, did so with a resistive branch at RF_OUT that costs gain and peak efficiency, which are binding, so it must not be placed for the stretch row. The best figure reached is a least mu of 1.010 (`leg-out-fast_cold-1x`). The 7 to 9 GHz band needs loss that an R-C branch cannot confine to frequencies below f0. A frequency-selective branch, with an inductor or a resonator that blocks f0, was not tried.

The leg itself is not a stability element, but it removes the negative output that the drawn loop causes and improves every binding row at slow_hot in this bench. It asks for a damped path from the Q2 base bus to ground with a loop well under 20 pH, which, like the split MIMs proposed in "Characterisation of the pa_unit core" (section "Stability with inductance"), is a layout change. It should be drawn and extracted before its figures are booked.

## Not run

- The load-pull with the inductances, which oscillates as drawn, and the load-pull at typical and fast_cold.
- Re-sizing of the bench networks for any attempt.
- Kit devices (rsil, cmim) in place of the ideal elements, and their own parasitics.
- Drive currents other than the quiescent 11 mA, and mismatch samples.
- Re(Zout) with the source through the input match, the figure of the stability check.
- A leg loop between 0 and 20 pH, and branches with an inductor.
