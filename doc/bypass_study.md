# Cascode base bypass of pa_unit

Q2's base (VB2 inside the cell) is held at RF by a bypass to ground. Today it is a 5 um x 1 um rsil (3.19 ohm at typical) in series with a 39 um x 39 um cmim (2.29 pF). The drawn loop from the Q2 base strips through the bypass to ground is estimated at 59.9 pH in "Connection inductance of pa_unit", and with it the stability check fails at every corner ("Characterisation of the pa_unit core", section "Stability with inductance"). This note asks which bypass network tolerates the most loop inductance, and how much, with Re(Zout) > 0 from 1 GHz to 100 GHz at every RF corner as the gate.

## What was run

`python -m anole.bypass --out doc/bypass_study.txt` builds every network into the schematic netlist in place of XRDAMP and XCBYP and runs the stability deck of `anole.stability` on it. The deck, the inductor insertion and the post-processing are those of the stability check, so VB2 comes through its 1 uH choke and Zout is taken with RF_IN terminated by the bench source through the input match.

- Networks: a single cmim of 1.10, 2.29 or 4.60 pF (square, 27, 39 and 55.3 um) with a series resistor of 0, 2, 3, 5, 8 or 12 ohm, and the same MIMs straight to ground with an R-C leg beside them (3, 5 or 10 ohm in series with a 1.00 or 2.00 pF cmim).
- Resistors are ideal in the series and leg rows. Two rows hold the kit's rsil instead, today's network and the recommended one, and the study measures each rsil's DC resistance at every corner.
- The bypass loop is a lossless inductor of 0, 10, 15, 20, 30, 40 or 60 pH in series with the whole network, so a leg shares it with the MIM. The emitter return (12.1 pH) and the output (21.0 pH) are held at the estimate of the drawn paths, read from `build/pa_unit/paths.json`.
- Corners typical, slow_hot and fast_cold, Q1 at the 11 mA of the design inputs.
- Figures of each run are the least load-side mu, the least Re(Zout), each with its frequency, and |S21| at 28 GHz between the 50 ohm ports at RF_IN and RF_OUT. That gain is unmatched at both ports, so it only ranks the networks against each other.

A network's tolerated loop is the largest of the sweep at which it holds at all three corners, together with every smaller loop. The table reports "none" where even 0 pH fails. Each run has its own folder under `build/bypass_study/`, named after the network, loop and corner (for example `mim27um-rsil5x2.3um-20pH-fast_cold`), and every figure below names its folder. The 798 runs and 3 resistor runs took 188 s with 4 jobs on this 8-core machine, about 1 s per run.

## Findings

| network | largest loop that holds (pH) | gain at typical there (dB) | least Re(Zout) there (ohm) |
|---|---|---|---|
| 2.29 pF, rsil 5 x 1 um (today) | 0 | 10.28 | 3.27 |
| 2.29 pF, series 2 ohm | 10 | 10.99 | 0.10 |
| 1.10 pF, series 5 ohm | 20 | 9.86 | 0.29 |
| 1.10 pF, rsil 5 x 2.3 um | 20 | 9.86 | 0.21 |
| 1.10 pF, series 12 ohm | 20 | 7.85 | 0.13 |
| 4.60 pF, series 5, 8 or 12 ohm | none | | |
| any MIM with an R-C leg | 0 | 10.46 to 11.55 | 1.20 to 2.10 |

- Today's network holds only at 0 pH. At 10 pH it reads -0.06 ohm at 32 GHz at fast_cold (`mim39um-rsil5x1um-10pH-fast_cold`), and at 60 pH -16.29 ohm at 29 GHz at typical (`mim39um-rsil5x1um-60pH-typical`), in line with the stability check at the drawn 59.9 pH. The feasibility figure of 14 pH, which places the series resonance with 2.29 pF above 28 GHz, is therefore not enough. Re(Zout) turns negative at 31 to 32 GHz while the resonance is still above f0.
- A smaller MIM tolerates more loop. With the loop drawn, the bypass is inductive above its series resonance, and a smaller capacitance keeps that resonance higher. The 1.10 pF MIM holds 10 to 20 pH with 2 to 12 ohm in series, the 2.29 pF MIM at most 10 pH, and the 4.60 pF MIM only 0 pH. With 5 ohm or more in series it fails even at 0 pH (-0.10 ohm at 29 GHz, `mim55.3um-series5ohm-0pH-fast_cold`).
- Series damping matters once the MIM is small. Without it the 1.10 pF MIM fails at 10 pH near 75 GHz (`mim27um-series0ohm-10pH-fast_cold`). Above 5 ohm, more resistance costs gain and buys no loop. At 20 pH, 8 ohm just fails (-0.02 ohm, `mim27um-series8ohm-20pH-fast_cold`) while 5 and 12 ohm hold, so 20 pH is close to the limit of every 1.10 pF network.
- An R-C leg beside the MIM buys no loop tolerance. Every leg network fails at 10 pH, because the loop is common to both branches and the larger MIM shunts the leg near the resonance. The leg raises mu, and the best least mu over the three corners is 0.904 (4.60 pF with 3 ohm and 2.00 pF at 0 pH, `mim55.3um-leg3ohm36.5um-0pH-fast_cold`).
- No network reaches mu > 1 at any loop, so the stretch row of unconditional stability stays out of reach of the bypass alone.
- The unmatched |S21| at f0 rises with the loop, because the loop feeds back through Q2's base. Today's network reads 10.28 dB at 0 pH and 11.67 dB at 60 pH at typical (`mim39um-rsil5x1um-0pH-typical`, `mim39um-rsil5x1um-60pH-typical`).

fast_cold sets the tolerated loop of every network that holds at 10 pH or more.

## Recommendation

We recommend a single 27 um x 27 um cmim (1.10 pF) behind a 5 ohm damping resistor, drawn as a 5 um x 2.3 um rsil (5.01, 6.44 and 3.62 ohm at typical, slow_hot and fast_cold, run folders `rsil-<corner>`). With the kit's rsil it holds up to 20 pH at every corner. Its least Re(Zout) there is 0.21 ohm at 49 GHz at fast_cold (`mim27um-rsil5x2.3um-20pH-fast_cold`), and its gain is 9.86 dB at typical (`mim27um-rsil5x2.3um-20pH-typical`), 0.42 dB below today's network at 0 pH. At 30 pH it fails at typical and fast_cold (-1.34 ohm, `mim27um-rsil5x2.3um-30pH-typical`).

The limit for the design inputs is 20 pH of bypass loop. Note that cap_cmim models no inductance of its own and the estimate of the drawn paths leaves the MIM plates out, while this limit covers everything in series with the capacitance. The kit's RF MIM model books about 10 pH for a 27 um plate (0.353 pH per um of plate length plus 0.49 pH times l/w), so the check in `make test` must add the plate to the drawn estimate before it compares with 20 pH, or hold the drawn loop to about 10 pH. The missing mutual terms make the drawn estimate low as well (about 15 % on the first cut), and the margin at 20 pH is only 0.2 to 0.3 ohm.

The recommendation conflicts with DR-7 of the design review, which asks for at least 2.2 pF, and the loader refuses a bypass under 2.2 pF. That rule keeps the bypass reactance near 3 ohm at the bcs cap corner, and this study shows the reactance is not what sets stability once the loop is drawn. Within DR-7 the best network of the sweep is 2.29 pF behind 2 ohm, which holds only to 10 pH, less than the 39 um plate alone. Today's 59.9 pH must come down to a few pH in any case, which points to MIMs split along Q2's base bus, as the stability check already found.

## Not covered

- Only the quiescent 11 mA was run, not the drive currents of the stability check (20 to 90 mA), and only on the schematic core.
- One lumped loop in series with the whole bypass. A leg with its own ground return and a bypass split into several MIMs along the base bus were not simulated.
- The loop between 20 and 30 pH and MIMs below 1.10 pF were not run, although the trend favours smaller MIMs.
- The ideal resistors follow neither the resistor corner nor temperature. Only the two rsil rows do.
- Many runs at 0 pH reach their least Re(Zout) at 100 GHz, the end of the sweep, and nothing above 100 GHz was simulated.
- The load-pull, and with it the gain into the bench loads, was not run with any new bypass.
- Mutual inductance within the loop and coupling between the three connections are left out, as in the stability check.
