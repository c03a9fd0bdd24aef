# Cascode base bypass of pa_unit

Q2's base (VB2 inside the cell) is held at RF by a bypass to ground. Today it is a 5 um x 1 um rsil (3.19 ohm at typical) in series with a 39 um x 39 um cmim (2.29 pF). The drawn loop from the Q2 base strips through the bypass to ground is estimated at 59.9 pH in "Connection inductance of pa_unit", and with it the stability check fails at every corner ("Characterisation of the pa_unit core", section "Stability with inductance"). This note asks which bypass network tolerates the most loop inductance, and how much, with Re(Zout) > 0 from 1 GHz to 100 GHz at every RF corner as the gate.

## What was run

`python -m anole.bypass --jobs 6 --out doc/bypass_study.txt` builds every network into the schematic netlist in place of XRDAMP and XCBYP and runs the stability deck of `anole.stability` on it. The deck, the inductor insertion and the post-processing are those of the stability check, so VB2 comes through its 1 uH choke and Zout is taken with RF_IN terminated by the bench source through the input match.

- Networks: a single cmim of 1.10, 2.29 or 4.60 pF (square, 27, 39 and 55.3 um) with a series resistor of 0, 2, 3, 5, 8 or 12 ohm, and the same MIMs straight to ground with an R-C leg beside them (3, 5 or 10 ohm in series with a 1.00 or 2.00 pF cmim).
- Resistors are ideal in the series and leg rows. Two rows hold the kit's rsil instead, today's network and the 1.10 pF network with about 5 ohm, and the study measures each rsil's DC resistance at every corner.
- The bypass loop is a lossless inductor of 0, 2, 4, 6, 8, 10, 15, 20, 25, 30, 40 or 60 pH in series with the whole network, so a leg shares it with the MIM. The emitter return (12.1 pH) and the output (21.6 pH) are held at the estimate of the drawn paths, read from `build/pa_unit/paths.json`.
- Corners typical, slow_hot and fast_cold, Q1 at the 11 mA of the design inputs.
- Figures of each run are the least load-side mu, the least Re(Zout), each with its frequency, and |S21| at 28 GHz between the 50 ohm ports at RF_IN and RF_OUT. That gain is unmatched at both ports, so it only ranks the networks against each other.

A network's tolerated loop is the largest of the sweep at which it holds at all three corners, together with every smaller loop. The table reports "none" where even 0 pH fails. Each run has its own folder under `build/bypass_study/`, named after the network, loop and corner (for example `mim27um-rsil5x2.3um-20pH-fast_cold`), and every figure below names its folder. The 1368 runs and 3 resistor runs took 195 s with 6 jobs on this 8-core machine, on the build of the 64-emitter core with the mid node split per row (2026-12-20).

An earlier run of this study swept only 0, 10, 15, 20, 30, 40 and 60 pH, on the build before the output estimate moved from 21.0 to 21.6 pH. It gave today's network 0 pH, because no step lay between 0 and 10 pH, and the 1.10 pF network behind 5 ohm 20 pH. The figures below replace it.

## Findings

| network | largest loop that holds (pH) | gain at typical there (dB) | least Re(Zout) there (ohm) |
|---|---|---|---|
| 2.29 pF, rsil 5 x 1 um (today) | 8 | 10.53 | 0.28 |
| 2.29 pF, series 2 ohm | 8 | 10.92 | 0.58 |
| 2.29 pF, series 3 ohm | 6 | 10.53 | 0.51 |
| 2.29 pF, no resistor, series 5 ohm, or an R-C leg | 2 | 9.81 to 11.40 | 0.46 to 0.66 |
| 1.10 pF, rsil 5 x 2.3 um | 20 | 9.87 | 0.03 |
| 1.10 pF, series 3, 5 or 8 ohm | 15 | 8.89 to 10.33 | 0.11 to 0.97 |
| 4.60 pF, any network | 2 at most | | |

- Today's network holds up to 8 pH. There it reads 0.28 ohm at 31 GHz at fast_cold (`mim39um-rsil5x1um-8pH-fast_cold`), and at 10 pH -0.52 ohm at 32 GHz (`mim39um-rsil5x1um-10pH-fast_cold`). At 60 pH it reads -17.96 ohm at 29 GHz at typical (`mim39um-rsil5x1um-60pH-typical`), in line with the stability check at the drawn 59.9 pH. The feasibility figure of 14 pH, which places the series resonance with 2.29 pF above 28 GHz, is therefore not enough.
- A smaller MIM tolerates more loop. With the loop drawn, the bypass is inductive above its series resonance, and a smaller capacitance keeps that resonance higher. The 1.10 pF MIM holds 10 to 20 pH with 2 to 12 ohm in series, the 2.29 pF MIM at most 8 pH, and the 4.60 pF MIM at most 2 pH; with 5 ohm or more in series it fails even at 0 pH.
- Series damping matters once the MIM is small. Without it the 1.10 pF MIM holds only 4 pH. At 20 pH, ideal 5 ohm now fails at fast_cold (-0.40 ohm at 31 GHz, `mim27um-series5ohm-20pH-fast_cold`) while the kit's rsil of 5.01 ohm at typical and 3.62 ohm at fast_cold holds by 0.03 ohm, so 20 pH is the edge of every 1.10 pF network.
- An R-C leg beside the MIM buys no loop tolerance: every leg network holds 2 to 6 pH, because the loop is common to both branches and the larger MIM shunts the leg near the resonance. The leg raises mu, and the best least mu over the three corners is 0.906 (4.60 pF with 3 ohm and 2.00 pF at 2 pH).
- No network reaches mu > 1 at any loop, so the stretch row of unconditional stability stays out of reach of the bypass alone.
- The unmatched |S21| at f0 rises with the loop, because the loop feeds back through Q2's base.

fast_cold sets the tolerated loop of every network that holds at 8 pH or more.

## Choice

DR-7 of the design review asks for a bypass of at least 2.2 pF, and the loader refuses less. Within it, today's network (2.29 pF behind a 5 um x 1 um rsil, 3.19, 4.00 and 2.38 ohm at typical, slow_hot and fast_cold, run folders `rsil-<corner>`) and 2.29 pF behind an ideal 2 ohm both hold 8 pH, and no network of the sweep holds more. Today's network is kept, since its rsil is the kit's own and it is drawn. The design inputs state `bypass.loop_limit_ph = 8`, and `python -m anole.loopcheck` compares the drawn loop with it in `make test`.

The 1.10 pF network behind a 5 um x 2.3 um rsil holds 20 pH, but with 0.03 ohm to spare at fast_cold (`mim27um-rsil5x2.3um-20pH-fast_cold`), and it falls under DR-7's 2.2 pF, so it is not drawn. That rule keeps the bypass reactance near 3 ohm at the bcs cap corner, and this study shows the reactance is not what sets stability once the loop is drawn.

The limit covers everything in series with the capacitance. cap_cmim models no inductance of its own and the estimate of the drawn paths leaves the MIM plate out, so the check adds the plate inductance of the kit's RF MIM model, 0.353 pH per um of plate length plus 0.486 pH times l/w, 14.3 pH for the 39 um plate. The missing mutual terms make the drawn estimate low as well (about 15 % on the first cut).

## The drawn loop against the limit

`python -m anole.loopcheck` reads 59.9 pH for the worst row's path and 14.3 pH for the plate, 74.2 pH against 8 pH, so the item `release1:loadpull:corners:bypass_loop` stays open. This core can't reach 8 pH as drawn, for three reasons found by calculation from the drawn paths and the kit's model.

- One plate of at least 2.2 pF is a 38.3 um square, whose plate alone books 0.353 x 38.3 + 0.486 = 14.0 pH. The bypass must be split into several MIMs in parallel.
- The estimate takes the worst row's path and lets it carry the whole current. The Q2 base strip of one row with its stub to the bus already reads 10.5 pH in row 0 and 9.8 pH in row 7 (`python -m anole.inductance`), because the PCell's base strip is 0.24 um of Metal1. No drawing of these devices meets 8 pH under that method unless each row's own path counts in parallel with the others, which the estimate does not model and which a second simulation, with an inductor per row in the schematic, would have to back.
- At the kit's 1.5 fF per um^2 (and 0.04 fF per um of edge), 2.2 pF needs about 1460 um^2 of MIM, while the eight Q2 devices cover 8 x 7.11 x 14.8 = 842 um^2, which would hold about 1.3 pF at full coverage. MIMs on Q2's base bus, one per row, would need 2.29 pF / 8 = 0.29 pF each, about 190 um^2. Above each Q2 row the collector band takes Metal4, Metal5 and TopMetal1 up to RF_OUT, and Metal4 alone would carry 2 mA per um x 2.2 um = 4.4 mA against the 10.4 mA of one row at the gating drive (process specification, section 2.15). Between two bands 7.11 - 2.2 = 4.9 um of height is left before any spacing, at most 4.9 x 14.8 um, 0.11 pF, over the device.

So the MIMs on the base bus need a core with more room per row, or a bypass rule that allows less capacitance; neither is in this layout.

## Not covered

- Only the quiescent 11 mA was run, not the drive currents of the stability check (20 to 90 mA), and only on the schematic core.
- One lumped loop in series with the whole bypass. A leg with its own ground return and a bypass split into several MIMs along the base bus were not simulated.
- MIMs below 1.10 pF were not run, although the trend favours smaller MIMs.
- The ideal resistors follow neither the resistor corner nor temperature. Only the two rsil rows do.
- Many runs at small loops reach their least Re(Zout) at 100 GHz, the end of the sweep, and nothing above 100 GHz was simulated.
- The load-pull, and with it the gain into the bench loads, was not run with any new bypass.
- Mutual inductance within the loop and coupling between the three connections are left out, as in the stability check.
