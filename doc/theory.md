# Outphasing theory

anole-drive sizes pa_unit from the current-mode Chireix analysis of the outphasing PA dissertation. The combiner is an ideal 1:1 balun with R_L across its two ports, +jB_CH at port 1 and -jB_CH at port 2. Everything is written in the outphasing variable x = sin^2 phi, in b = B_CH R_L and, for the SILC equations, in Qt = 1/b. The code is in `anole/chireix.py` (section 2.2), `anole/silc.py` (section 4.2) and `anole/vccs.py` (Appendix I), and `anole theory` prints and plots it.

## Equations used

| quantity | function | source in the dissertation |
|---|---|---|
| port admittances Y1', Y2' | `chireix.admittances` | Eq. 2.4a, 2.4b |
| the same from a nodal solve of the balun | `chireix.balun_matrix`, `chireix.admittances_nodal` | Fig. 2.1 and Eq. 2.1 to 2.3 |
| resistive crossings phi1, phi2 | `chireix.crossings` | Eq. 2.5b |
| power factor, normalised efficiency | `chireix.power_factor`, `chireix.efficiency_norm` | Eq. 2.7, 2.9 |
| port current I1 | `chireix.current` | Eq. 2.10a |
| input angle theta | `chireix.input_angle` | Eq. 2.11c, written as atan2 of the parts of Eq. 2.10a |
| class-B switch point | `chireix.x_switch` | Eq. 2.15, with theta = 0 there (Eq. 2.16, 2.17) |
| efficiency under optimal control | `chireix.optimal_control`, `chireix.efficiency_optimal` | Eq. 2.12 to 2.14b |
| PF_A, Z_A | `silc.power_factor_a`, `silc.z_a`, `silc.y_a_parallel` | Eq. 4.1, 4.2 |
| end points Z_B | `silc.z_b` | Eq. 4.3 (low), 4.7 (high) |
| load-modulation ratio | `silc.lmr`, `silc.lmr_general` | Eq. 4.4, 4.8, 4.11 |
| systematic AM-AM | `silc.am_am`, `silc.am_am_ratio`, `silc.am_am_general` | Eq. 4.5, 4.9, 4.10 |
| systematic AM-PM | `silc.am_pm` | Eq. 4.6, Appendix II |
| VCCS with a knee | `vccs.Device` | Eq. 4.12 |

`chireix.outphasing_term` returns f(x) = x / (x^2 + (sqrt(x - x^2) - b/2)^2), so that Eq. 2.14b reads eta_norm = sqrt(P_PA,norm f(x)). Under optimal control the cell outphases down to x_switch at full voltage and below it keeps x = x_switch while its voltage falls. A test holds this against a brute-force search over every x from the power up to 1.

`silc.z_b_of_current_angle` is our addition. Current-mode cells set the phase of their currents, not of their port voltages. With both currents equal and theta apart, Eq. 2.11c with tan(theta/2) in place of tan theta gives the port voltage angle 2 phi, and Eq. 2.4 the load. At the two end points of Eq. 4.3 and 4.7 the load is resistive and both angles agree. At 90 degrees and b = 0.8 it gives 78.1 + j15.6 ohm. The voltage-angle form (`silc.z_b_of_angle`) gives 48.1 + j9.6 ohm there, and the VCCS pair below follows the current-angle form.

## Misprints and how they were read

The text copy of the dissertation has lost the layout of its equations. These readings are used, and each has a test.

| place | printed | used | reason |
|---|---|---|---|
| Eq. 4.2 | R_L(Qt^2 - jQt^2) | R_L(Qt^2 - jQt) | the parallel combination on the same line and Eq. 4.1 give it. The printed form would make the ratio form of AM-AM -1.40 dB rather than -0.97 dB (DR-11) |
| Eq. 4.3 | sqrt(1 - Qt^2) | sqrt(1 - Qt^-2) | the printed root is imaginary for Qt > 1. Eq. 4.4 and the 4.1 (6.1 dB) example need Qt^-2 |
| half-angle forms of Eq. 4.3 and 4.5 | R_L / (2 cos^2(theta/2)), 4 sin^2(theta/2) with theta = 126.9 degrees | the forms in Qt | with 126.9 degrees they give the high end point. They hold with the complementary 53.13 degrees |
| Eq. 4.6 | sin^-1 Qt^-1 / 2 | theta / 2 with theta = 126.87 degrees (low) or 53.13 degrees (high) | the text gives about 63 degrees for the low design and 26.6 degrees for the high one |
| caption of Fig. 2.6 | "the second term in Eq. 2.13b" | the second factor of Eq. 2.14b | there is no Eq. 2.13b, and f(x) appears in Eq. 2.14b |
| Eq. 4.7 text | 53.12 degrees | 53.13 degrees | rounding |

## Published checks

All four are pytest cases (`tests/test_chireix.py`, `tests/test_silc.py`) at the tolerances of the plan.

| check | published | computed | tolerance |
|---|---|---|---|
| x_switch at b = 0.6 | about 0.08 | 0.0826 | 0.002 |
| LMR at b = 0.8, low-impedance end point | 4.1 (6.1 dB) | 4.100 (6.128 dB) | 0.05 dB |
| systematic AM-AM at b = 0.8, low-impedance end point | about -1 dB | -0.969 dB | 0.05 dB |
| LMR at b = 0.8, high-impedance end point | 0.11 dB | 0.107 dB | 0.01 dB |

The tests also hold the closed-form admittances against the nodal solve at 32 pairs of x and b (within 1e-12 S), 1/Z_A against Eq. 4.1, the ratio form of AM-AM against its closed form at five values of Qt, theta = 0 at x_switch and theta = phi at both crossings.

## Idealised transistor and its solver

Each cell is the VCCS of Eq. 4.12, driven with v_in = bias + A cos(wt + phase) and fed at VCC, with a complex load at f0 and every harmonic shorted. The solver samples one period at 256 points and finds the fundamental collector phasor V by damped Newton iteration on V + Z I1(V) = 0, with the Jacobian from the Fourier coefficients of the knee's slope. Without a starting point, or when Newton fails from one, the drive is ramped up from zero in eight steps that are halved at most 48 times in all, and a cell that still fails raises `SolverError`. It returns P_out, I_DC, collector efficiency, the large-signal Gm and the phase of V against the drive.

Two checks compare the solver with other calculations.

| check | second calculation | result |
|---|---|---|
| class B at full swing, alpha = 0.1 mV, 50 ohm, 2.5 V | eta = pi/4, P_out = VCC^2 / 2R_L | eta 0.7839 against 0.7854, P_out 62.29 mW against 62.50 mW |
| class A with a small drive on 50, 30 - j20 and 80 + j40 ohm | V = -Z gm A K / (1 + Z g_out), with K and g_out of the knee at rest | within 1e-4, and the phase of V within 0.005 degrees |
| class AB (bias 0.55 V, A = 0.8 V) on 30 - j20 ohm | ngspice, the same VCCS as a B-source on a tank (`benches/theory/vccs_load.sp`) | P1 26.585 mW against 26.624 mW (-0.15 %), I_DC 27.357 mA against 27.358 mA |
| the same on 50 ohm | the same deck | P1 42.172 mW against 42.174 mW, I_DC 26.792 mA against 26.793 mA |

The ngspice figures are from the pytest run of `tests/test_vccs_spice.py` on 2026-12-20, which requires 2 % on power, on I_DC and on the collector phasor. The tank presents the load at f0, and its reactance is 2 % of |Z_load| so that it shorts the harmonics. The run is long enough for ten time constants of the loaded tank, and the last 20 periods are read at 512 points a period. In a trial run at 256 points a period, the trapezoidal rule moved the tank's resonance enough to read 0.56 % low on the reactive load.

## SILC pair

A pair of these cells on the ideal combiner reproduces the example designs of section 4.2.3. The main cell sits at port 1 (with +jB_CH) in class AB, the auxiliary cell at port 2 in class C, and the auxiliary drive leads the main drive by theta. Both cells are driven with the same amplitude.

| parameter | main | auxiliary |
|---|---|---|
| gm, Vth, alpha | 0.1 S, 0.5 V, 0.05 V | the same device |
| VCC | 2.5 V | 3.0 V |
| bias | 0.55 V (class AB, 5 mA at rest) | 0.05 V (class C) |
| combiner | b = 0.8, R_L = 50 ohm | |

As in the dissertation, the auxiliary supply is higher. With equal supplies the auxiliary swing never reaches the main swing, and the solver reports that (a test holds it). The end point is the drive at which both port voltages are equal in magnitude. It is found by a scan of 48 drives from 10 mV to 10 V and 50 halvings of the bracket. Systematic AM-AM is P_out / |I_main|^2 against its value at the lowest drive, so that the Gm of the main cell is de-embedded as in Fig. 4.4d. Systematic AM-PM is the phase of the load voltage against the main drive, from the lowest drive to the end point.

From `anole theory --b 0.8 --rl 50 --plots none` on 2026-12-20:

| design | figure | closed form | VCCS pair | dissertation |
|---|---|---|---|---|
| low end, 126.87 degrees | Z_B | 31.25 ohm | 31.25 + j0.00 ohm | |
| | LMR | 6.13 dB | 6.13 dB | 4.1 (6.1 dB) |
| | systematic AM-AM | -0.97 dB | -0.97 dB | about -1 dB |
| | systematic AM-PM | 63.43 degrees | 63.34 degrees | about 63 degrees |
| | back-off point | 9.1 dB, eta ratio PF_A = 0.78 | 9.70 dB, 0.784 | 9.1 dB, 0.78 |
| high end, 53.13 degrees | Z_B | 125 ohm | 125.00 + j0.00 ohm | |
| | LMR | 0.11 dB | 0.11 dB | 0.11 dB |
| | systematic AM-AM | 5.05 dB | 5.05 dB | about 5 dB |
| | systematic AM-PM | 26.57 degrees | 26.47 degrees | about 26.6 degrees |
| | back-off point | | 4.55 dB, 0.753 | about 4.4 dB, 0.78 |
| intermediate, 90 degrees | Z_B | 78.12 + j15.62 ohm | 70.10 + j15.21 ohm | |
| | systematic AM-AM | 3.01 dB | 2.54 dB | about 2.1 dB |
| | systematic AM-PM | 45 degrees | 42.32 degrees | slightly under 45 degrees |
| | back-off point | | 6.48 dB, 0.775 | 6.2 dB |

The back-off point is the last drive at which the auxiliary cell carries no current. The dissertation's 9.1 dB for the low design is the LMR plus 3 dB. The pair adds 20 log of the main swing at the end point over its swing at that drive, because the main cell still gains swing in the knee after the auxiliary cell turns on. A test holds this sum within 0.01 dB.

The tolerances of the pair tests (`tests/test_vccs.py`) follow from where the knee acts:

- LMR and AM-AM within 0.01 dB of Eq. 4.4, 4.5, 4.8 and 4.9. At the end point both cells see a resistive load, so the knee clips symmetric waveforms and adds no phase, and at the lowest drive the auxiliary cell is off and the main cell sees Z_A exactly. The knee moves neither ratio, and 0.01 dB covers the Newton residual and the bracket.
- AM-PM within 0.2 degrees of Eq. 4.6. The knee's output conductance at rest, gm (bias - Vth) (2/pi) alpha / (alpha^2 + VCC^2) = 25 uS, sits beside the 10 mS of the reactive Y_A and turns the main current by 0.09 degrees at the lowest drive. With alpha ten times smaller the error falls more than five times, which a test holds.
- At 90 degrees the end loads are reactive, and the main cell, clipped at 0 V, lags its drive by 5.5 degrees. The currents end 95.9 degrees apart, and `silc.z_b_of_current_angle` at that angle gives the pair's load within 0.1 %. This is saturation rather than the softness of the knee, because with alpha at 2 mV the lag stays within 0.2 degrees of it, which a test holds.

## Plots

`anole theory` draws three charts at the b it is given, which is the design's B_CH R_L unless `--b` is set, and beside it at the b of the dissertation's figures. When the given b is one of the published values, that panel is drawn once. The charts are written at 150 dpi, and their PNG metadata marks them as generated.

| file | content | dissertation's b |
|---|---|---|
| `chireix_smith.png` | port impedances Z1' = 1/Y1' and Z2' = 1/Y2' of Eq. 2.4 for x from 1 to 0, on an impedance Smith chart normalised to R_L/2, with the peak (x = 1) and x_switch marked | 0.6, 0.8 |
| `chireix_efficiency.png` | eta / eta_max against back-off under standard outphasing (Eq. 2.9) and optimal control (Eq. 2.14b), with class B and x_switch | 0.6 |
| `silc_pair.png` | collector efficiency, systematic AM-AM and AM-PM of the VCCS pair at R_L = 50 ohm against output power, for the low end, the high end and the 90 degree design | 0.8 |

Every chart is computed before the first file is written, so a b at which the closed form or the pair fails leaves no plots behind. A folder that can't be created, or a file that can't be written, stops the command with the folder and the reason given by the OS. `make` writes the plots to `build/theory`. The copies below were made on 2026-12-20 at the design's b = 0.866 with `.venv/bin/python -c "from anole import theory, design; theory.plots('doc/theory', design.load('cells/pa_unit.toml')['b_ch_rl'])"`.

![Z1' and Z2' on an impedance Smith chart normalised to R_L/2 at b = 0.866, 0.6 and 0.8](theory/chireix_smith.png)

![Normalised efficiency against back-off under standard and optimal control at b = 0.866 and 0.6](theory/chireix_efficiency.png)

![Efficiency, systematic AM-AM and AM-PM of the VCCS pair against output power at b = 0.866 and 0.8](theory/silc_pair.png)

## At the design point

At the design's b = 0.866 and R_L = 50 ohm (`anole theory`, the output of `make theory` in `build/theory/theory.txt`), the crossings fall at 1.25 dB and 6.02 dB of back-off and x_switch at 0.1579 (8.02 dB), with Y1' = 6.32 + j2.73 mS there. The low SILC end point would give an LMR of 5.44 dB with no systematic AM-AM, and the high one 0.67 dB and 4.77 dB.

## Input ranges and failures

`anole theory` holds b and R_L to the ranges of the design file, b in (0, 1] and R_L in (0, 1000] ohm (`design.B_CH_RL_RANGE` and `design.R_LOAD_RANGE_OHM`). A value out of range or NaN is refused with its name and range, for example `b is NaN, must be in (0, 1]`.

The closed form keeps its precision at small b, because `silc` takes 1 - sqrt(1 - Qt^-2) as Qt^-2 / (1 + sqrt(1 - Qt^-2)). The direct difference keeps only about four digits at b = 1e-6. Below about b = 1e-80 double precision gives out, and the command stops with a message that names b and R_L.

The VCCS pair covers less. With the example cells at R_L = 50 ohm it converged at every b we tried from 0.05 to 1, and it failed at the three smaller values we tried (0.01, 1e-3 and 1e-6). At R_L = 1 ohm it fails even at b = 0.866, because the auxiliary swing never reaches the main swing within the 10 V drive scan. The message then names b, R_L and the run (low end, high end or the 90 degree design) and adds that `--no-pair` leaves the pair out. The pair chart always runs the pair, so at such a b the plots are left out with `--plots none`.

## Not covered

- The VCCS has no capacitance and no memory, so the pair's AM-PM is that of the combiner and of clipping alone. Device AM-PM comes from the load-pull of the drawn cell.
- The pair runs on an ideal lossless combiner. The balun of the next release will set its own losses.
- The theory does not feed the sizing yet. The trajectory and the sizing rule are `release1:sizing:trajectory` and `release1:sizing:cell` in `signoff/pending`.
