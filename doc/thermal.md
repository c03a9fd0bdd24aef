# Electrothermal loop gain of the pa_unit core

On the cell as built, seven npn13G2 (Nx = 8) in each of Q1 and Q2 with the mid node split per row, `python -m anole.thermal` reads a largest loop gain of 0.439, for Q1 at fast_cold at the gating drive (run of 2026-12-21). The study below was made on the 64-emitter core with one shared mid node, and it led to the split.

On that core Q1 and Q2 were eight npn13G2 (Nx = 8) each. The Q1 bases share node B1, fed from VB1 through one 200 ohm rppd (XRBAL) and from RF_IN through one MIM (XCBLK), and the Q1 emitters go straight to ground. The Q2 bases share the bypassed VB2 bus and the Q2 emitters share the mid node. A device that runs warmer than its neighbours draws more current and warms further. Its loop gain is

G = R_th x V_CE x gm x phi / (1 + gm x (R_E + R_B / beta)), with gm = Ic / V_T

where R_E and R_B are the device's own emitter and base resistors. A resistor shared by all devices of a group (XRBAL) does not steer current from one device to another, so it is not counted. G = 1 runs away, and we hold the hottest device of each group under 0.5 at every RF corner, at rest and at the DC current of the gating drive.

`python -m anole.thermal` makes every figure in this note. It prints the table, ends with a PASS or FAIL line for the hottest device and exits 1 on FAIL or when any run or figure is missing. Its runs go to `build/thermal/<arrangement>/<corner>-<point>/`, one folder per ngspice run.

## Method

- **Operating point.** The schematic (`build/pa_unit/pa_unit.spice`) is biased with ideal sources as in the stability check: VCC of the corner, VB2 = 1.4 V, and VB1 searched for the collector current. At rest that is 11 mA. At the gating drive it is `idc_gating_ma` of the last sign-off run (65.846, 51.877 and 81.932 mA at typical, slow_hot and fast_cold), applied as a DC current.
- **Hottest device.** The largest V_CE x Ic of the operating point, in Q1 and in Q2. The eight devices of a group are identical in the schematic, so the first of them is taken.
- **rth.** The npn13G2 card is VBIC (level 9) with rth = 3260 x (4/Nx)^0.9 = 1747.0 K/W at Nx = 8. The operating point reports each device's thermal node and dissipated power, and their ratio is used. It agrees with the card within 0.02 % in every row, and the check fails beyond 1 %.
- **phi.** The device alone at its Ic and V_CE with self-heating off, at dtemp 2.5 K below and above its own rise, with the base swept to the collector current. phi is the drop of V_BE over the 5 K.
- **beta.** The small-signal beta of the same sweep at Ic +-1 %. The DC beta is printed beside it.
- **Probe.** As a second simulation of G, the cell is run with every device's thermal node (npn13G2_5t) driven at its own rise, the hottest device stepped by +-0.25 K and VB1 held. G_probe = R_th x dP/dT of that device. The probe contains what the formula leaves out: the card's own emitter and base resistance, high injection, and the other seven devices sharing a fixed current. The check judges the larger of G and G_probe.

## Results with one mid node

Run: `python -m anole.thermal` (`build/thermal/as_built`). V_CE, P, rise, phi and beta come from the runs named above, gm from the junction temperature.

| corner | point | device | Ic (mA) | V_CE (V) | P (mW) | rise (K) | phi (mV/K) | beta | gm (S) | G | G_probe |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | rest | Q1 | 1.372 | 0.596 | 0.82 | 1.43 | 0.932 | 780 | 0.053 | 0.051 | 0.040 |
| typical | rest | Q2 | 1.375 | 1.904 | 2.61 | 4.57 | 0.937 | -640 | 0.052 | 0.163 | 0.112 |
| typical | gating | Q1 | 8.224 | 0.535 | 4.41 | 7.71 | 0.778 | 514 | 0.310 | 0.226 | 0.088 |
| typical | gating | Q2 | 8.231 | 1.965 | 16.16 | 28.24 | 0.797 | 543 | 0.291 | 0.796 | 0.298 |
| slow_hot | rest | Q1 | 1.376 | 0.641 | 0.88 | 1.55 | 0.959 | 306 | 0.044 | 0.048 | 0.035 |
| slow_hot | rest | Q2 | 1.375 | 1.734 | 2.39 | 4.17 | 0.963 | 629 | 0.044 | 0.129 | 0.085 |
| slow_hot | gating | Q1 | 6.500 | 0.575 | 3.76 | 6.57 | 0.819 | 220 | 0.207 | 0.170 | 0.070 |
| slow_hot | gating | Q2 | 6.485 | 1.800 | 11.68 | 20.41 | 0.832 | 207 | 0.199 | 0.520 | 0.207 |
| fast_cold | rest | Q1 | 1.369 | 0.543 | 0.74 | 1.30 | 0.881 | 2755 | 0.068 | 0.057 | 0.047 |
| fast_cold | rest | Q2 | 1.375 | 2.082 | 2.86 | 4.99 | 0.887 | -275 | 0.067 | 0.216 | 0.157 |
| fast_cold | gating | Q1 | 10.209 | 0.495 | 5.06 | 8.83 | 0.720 | 1636 | 0.490 | 0.305 | 0.115 |
| fast_cold | gating | Q2 | 10.242 | 2.130 | 21.79 | 38.06 | 0.747 | -9635 | 0.438 | 1.217 | 0.445 |

Q1 stays under 0.31 everywhere, because its V_CE is only 0.5 to 0.64 V. Q2 fails at the gating drive, at 1.217 (fast_cold), 0.796 (typical) and 0.520 (slow_hot). The probe reads 0.445 at fast_cold, so the kit model itself keeps Q2 under 1, mostly because of the card's own emitter resistance, which the formula does not credit.

The kit's phi is 0.72 to 0.96 mV/K, below the 1.2 mV/K of the layout review, and falls with current. At 1.2 mV/K the formula would give 0.51 for Q1 and 1.96 for Q2 at fast_cold gating. We could not reproduce the review's 1.2 for Q2 of the first cut. At that cut's 14.5 mA per device, 1.2 mV/K and 27 C, the formula gives about 0.7 for Q1 at 0.6 V, but 2.1 for Q2 at 1.8 V.

Q2's base current is negative at rest at typical and fast_cold (DC beta -415 and -227) and falls further as the current rises (small-signal beta -640 and -275). The card's avalanche term (avc1, avc2) already passes the forward base current at a V_CB of 1.1 to 1.2 V, and the last load-pull reads a total Q2 base current of -64 to -20 uA at fast_cold at 3 dB compression. This rules out a base ballast on Q2 (see below).

## Hand calculations

Q2 at fast_cold, gating drive, with one mid node:

- R_th = 3260 x 0.5^0.9 = 1747.0 K/W. The run reads 38.06 K over 21.79 mW = 1746.7 K/W.
- T_j = 233.15 + 38.06 = 271.21 K, so V_T = 23.371 mV and gm = 10.242 mA / 23.371 mV = 0.4382 S.
- G = 1746.8 x 2.130 V x 0.4382 S x 0.7466 mV/K = 1.217, as in the table.

The probe follows from the same formula with the model's terminal gm. The lone device reads gm = 0.1723 S, that is 1/0.1723 - 1/0.4382 = 3.52 ohm of internal resistance, of which the card's emitter resistance is 7.13 x 0.5 x 0.73 (bcs) x (271.2/300.15)^-0.42 = 2.72 ohm. The other seven Q2 devices share a fixed mid-node current and act as 1/(7 x 0.1723 S) = 0.83 ohm in the emitter. With phi of the driven thermal node (0.7980 mV/K), G = 1746.8 x 2.130 x 0.1723 x 0.7980e-3 / (1 + 0.1723 x 0.83) = 0.448, against 0.445 from the probe.

phi of Q1 at typical, rest: the card's bandgap (EA = 1.056 V), XIS = 2.3 and TNF = 1.5e-4 /K give phi = (EA - V_BE)/T + XIS k/q - TNF V_BE. With the intrinsic V_BE = 0.8068 V - 1.373 mA x 3.56 ohm = 0.8019 V at 301.58 K, phi = 0.8426 + 0.1982 - 0.1203 = 0.920 mV/K, against 0.932 mV/K from the two runs.

## Recommended arrangement

We recommend splitting the mid node per row and giving each Q1 base its own ballast:

- **Mid node split per row.** Each Q1 collector band lands only on the Q2 emitter that faces it, and the Metal2 mid bus that joins the bands is removed. The template then writes one mid node per row. Each Q2 carries exactly its own Q1's current and cannot draw current from its neighbours. Its emitter sees the output resistance of that Q1 (70 to 200 kohm), so G of Q2 falls to 0.000 and the probe reads -0.014 to -0.002. It costs no resistor, no headroom and, in the schematic, no gain.
- **Q1 base ballast per device.** XRBAL and XCBLK are replaced by eight 1.6 kohm rppd from VB1, one to each base, and eight cap_cmim of 10.57 um x 10.57 um from RF_IN, one to each base. Each rppd is 1 um x 5.92 um, which ngspice reads as 1591 ohm at typical, 1758 ohm at slow_hot and 1430 ohm at fast_cold. The eight resistors in parallel make the 200 ohm of today, and the eight MIMs make the 1.35 pF of today, so the DC droop and the input are unchanged. At the 498 uA of Q1 base current at 3 dB compression at slow_hot, each resistor carries 62 uA and drops about 110 mV, as XRBAL does today (102 mV in the last sign-off run). Q1's largest G falls from 0.305 to 0.206.

Run: `python -m anole.thermal --split-mid --q1-base-ohm 1600 --gain` (`build/thermal/q1base1600-split`). The largest G is 0.206 (Q1, fast_cold, gating) and the largest probe 0.081. The resistors are ideal 1.6 kohm in the runs, and the 1430 ohm of fast_cold would give 0.214.

The Q1 ballast buys margin for mutual heating, which the kit does not model. Once the mid node is split, Q1 of a row also heats through the power of its own Q2, since that Q2 carries its current. Q1's loop gain then grows by 1 + 4.3 x r_12 / R_th at fast_cold gating, where r_12 is the mutual thermal resistance from a Q2 to its Q1 and 4.3 = 2.130 V / 0.495 V. With the ballast, G stays under 0.5 up to r_12 = 0.33 R_th, and without it only up to 0.15 R_th. In the drawing, Q2 of a row sits 21.05 um to the right of its Q1 and half a row (3.56 um) higher, and rows are 7.11 um apart.

## Other arrangements

Each was run with `--gain`, which adds a unilateral estimate of the matched gain at 28 GHz and at rest from the S-parameters of the schematic into the 40 mS peak load. Only the change against the netlist as built is meaningful. The smallsignal bench was not run.

| arrangement | run | largest G | largest G_probe | gain change at f0, typ / slow / fast (dB) | DC cost |
|---|---|---|---|---|---|
| one mid node | `as_built` | 1.217 | 0.445 | | |
| mid node split | `split` | 0.305 | 0.102 | 0.00 / 0.00 / 0.00 | none |
| split, Q1 base 1.6 kohm rppd | `q1base1600-split` | 0.206 | 0.081 | +0.08 / +0.01 / +0.23 | none (200 ohm in parallel, as today) |
| split, Q1 emitter 1 ohm rsil | `q1emitter1-split` | 0.200 | 0.083 | -0.25 / -0.20 / -0.34 | 10 mV of Q1 headroom |
| Q2 emitter 5 ohm rsil | `q2emitter5` | 0.382 | 0.233 | -0.53 / -0.49 / -0.57 | 51 mV of Q1's V_CE at fast_cold (0.495 to 0.444 V) |
| Q2 base 2 kohm rppd | `q2base2000` | 1.023 | 0.665 | -7.88 / -8.22 / -7.07 | Q2 base currents of -8 to +28 uA per device drop -16 to +57 mV |

- The Q1 emitter resistor is a rsil 20 um x 1.57 um (1.0 ohm at typical, 1.3 ohm at slow_hot). It works but costs gain, and the mid node must still be split.
- The Q2 emitter resistor is a rsil 5 um x 2.29 um (5.0 ohm at typical, 6.4 ohm at slow_hot, 3.6 ohm at fast_cold). It passes with the mid node shared, at half a dB and 51 mV of a Q1 that already sits at 0.495 V at fast_cold. Its current rating at 10 mA was not checked against the process specification.
- A Q2 base resistor can't reach 0.5. The formula asks for 1850 ohm at typical and 313 ohm at slow_hot, but at fast_cold Q2's small-signal beta is negative and no base resistor helps. With 2 kohm, the formula at fast_cold gating only falls from 1.217 to 1.023, while the probe there rises from 0.445 to 0.665 and the formula at fast_cold rest from 0.216 to 0.401. The bases no longer see the bypass at RF either, which costs about 8 dB. A MIM per base would restore the gain but not the loop gain.

## Kit behaviour

The self-heating path of the card and its static temperature (dtemp or .temp) do not agree away from 27 C. Phi on the driven thermal node is 0.930 to 0.937 mV/K at rest at all three corners, against 0.881 to 0.963 mV/K by dtemp. In a scratch run (not kept), one device at fast_cold with V_CE = 2 V and V_BE = 0.93 V self-heated by 69.4 K and carried 19.87 mA, while the same device with self-heating off and dtemp = 69.4 K carried 19.11 mA, 4 % less. At 27 C both read 0.932 mV/K. The probe therefore drives the thermal node, which reproduces the self-heated operating point within 0.2 %, while phi in the formula comes from dtemp. The table prints the driven phi beside it (`phi driven`).

## Not run

- Mutual thermal resistance between devices. The card models each device's own heating only, and no thermal simulation of the drawing was made.
- The quasi-static reading of the gating drive. The DC current is applied without RF, so the dissipation is V_CE x Ic and ignores the output power (about 10 mW of each Q2's 21.8 mW at fast_cold). Under drive the DC current also depends less on V_BE. Both effects lower G, so the table is on the safe side. The card's C_th of 3.09 pF gives one device a thermal time constant of 1747 K/W x 3.09 pF = 5.4 ns.
- The recommended netlist through signoff: neither the template nor the layout generator has been changed, so DRC, LVS, extraction, the smallsignal and loadpull benches and the stability check have not seen it. The extracted netlist was not run either, because its devices are identical and it has no resistance between them.
- The leaky_hot corner, which has no gating current, and the rsil current ratings.
