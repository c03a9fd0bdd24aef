# Characterisation of the pa_unit core

The first-cut core is six npn13G2 (Nx = 8) in each of Q1 and Q2, 48 emitters per device, with the cascode base at 1.5 V, the 39 um bypass MIM behind a 3 ohm rsil, a 30 um DC block and a 200 ohm rppd ballast. We measured it with the smallsignal and loadpull benches on the extracted netlist and on the schematic at the three RF corners. Every figure below comes from those benches and the runs named with it. All runs were made on 2026-12-20 from this repository.

## Conditions

The bias network is not built yet, so the benches use ideal stand-ins for it.

- Q1 carries 7.6 mA at every corner. The deck searches VB1 for that collector current, as the bias reference will set it. VB1 hangs from the VDD rail, so Q1's base current is drawn from VDD as the follower will draw it.
- VB2 is 1.5 V at DC. The smallsignal bench and the tool's AC run feed it through a 1 uH choke, because the cascode base buffer runs on microamps at rest and only the bypass holds the base at RF. The loadpull bench feeds it through 20 nH in parallel with 47 ohm, a stand-in for the buffer under drive that is damped against the bypass, so that each drive step settles.
- The load points are the plan's Y1'(1) = 40 + j17.3 mS, Y2'(1) = 40 - j17.3 mS and the 10 mS back-off point. Each is taken at the intrinsic collector, so the pin sees it minus the cell's output admittance.

An earlier set of runs tied VB2 straight to an ideal source. That shorts the cascode base at RF, so those runs never saw the bypass. Their figures appear only in the attempts below.

`anole benches pa_unit` sized the bench networks from a two-port AC run at typical and 7.6 mA.

| figure | extracted | schematic |
|---|---|---|
| output admittance at f0 | 0.53 + j33.05 mS | -0.90 + j24.97 mS |
| input impedance at f0 | 7.73 - j16.00 ohm | 2.63 - j17.87 ohm |
| peak_y1 pin target, load resistor | 39.47 - j15.75 mS, 26.13 ohm | 40.90 - j7.67 mS, 25.01 ohm |
| peak_y2 pin target, load resistor | 39.47 - j50.35 mS, 26.96 ohm | 40.90 - j42.27 mS, 25.76 ohm |
| back-off pin target, load resistor | 9.47 - j33.05 mS, 133.89 ohm | 10.90 - j24.97 mS, 109.13 ohm |
| input match (series L, shunt C at the source) | 205 pH, 237 fF, 0.80 dB loss | 181 pH, 381 fF, 1.39 dB loss |

Every pin target is inductive, so the tuning inductor goes to VCC and carries the DC feed. The extracted input is about 5.1 ohm more resistive than the schematic's, from the input wiring that extraction adds.

## Results

The extracted columns come from `signoff run signoff/pa_unit.toml` (small signal) and `signoff sim signoff/pa_unit.toml loadpull` (after the back-off staircase was added). The schematic columns come from `signoff sim ... --schematic` with bench networks sized on the schematic. The schematic load-pull at typical was run with Gear integration, because the trapezoidal rule aborts there (see the misses below). Gain is given as the nominal run and the range of the ten mismatch samples.

| figure | limit | typical extr. | slow_hot extr. | fast_cold extr. | typical sch. | slow_hot sch. | fast_cold sch. |
|---|---|---|---|---|---|---|---|
| gain (dB) | >= 14 | 12.47 (12.05 to 12.72) | 9.26 (8.83 to 9.51) | 15.94 (15.55 to 16.22) | 17.26 (17.10 to 17.39) | 13.81 (13.57 to 14.04) | 20.23 (20.11 to 20.38) |
| OP1dB (dBm) | >= 15 | 17.38 | 15.99 | 18.47 | 17.89 | 16.51 | 19.07 |
| peak efficiency (%) | >= 40 | 42.16 | 39.50 | 43.36 | 40.66 | 39.24 | 41.39 |
| back-off efficiency (%) | >= 35 | 42.72 | 37.90 | 45.40 | 42.75 | 40.05 | 45.73 |
| Psat at 3 dB (dBm), stretch | >= 18 | 18.05 | 16.82 | 19.01 | 18.45 | 17.28 | 19.41 |
| AM-PM (deg), stretch | <= 10 | 7.20 | 5.55 | 15.03 | 9.65 | 9.52 | 23.40 |
| least mu, 1 to 100 GHz, stretch | >= 1 | 0.722 (11 GHz) | 0.759 (10 GHz) | 0.671 (12 GHz) | 0.621 (18 GHz) | 0.658 (16 GHz) | 0.578 (20 GHz) |
| peak V_CB (V), stretch | <= 3.8 | 2.90 | 2.51 | 3.28 | 3.17 | 2.85 | 3.73 |

On the extracted cell, compression point and back-off efficiency pass at every corner. Peak efficiency misses by 0.50 points at slow_hot. Gain misses by about 2 dB at typical and about 5 dB at slow_hot. Every efficiency and power figure is the worse of the two peak-power loads. OP1dB has a margin of 0.99 dB at slow_hot, and V_CB stays 0.52 V under the least BVCBO on the extracted cell, but only 0.07 V under it on the schematic at fast_cold.

The load-pull also reads, at 3 dB compression, what the bias network must supply.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| droop of Q1's base node behind the ballast (mV) | 36.9 | 98.9 | 8.0 |
| Q1 base current (uA) | 191.7 | 472.1 | 45.8 |
| Q2 base current, least to most (uA) | +17.0 to +123.2 | +63.6 to +318.8 | -127.7 to -15.9 |
| largest DC collector current of any step (mA) | 80.7 | 60.4 | 108.0 |

## Attempts

Each attempt changed one size in `cells/pa_unit.toml`, was redrawn by `make views` and passed through extraction before it was run.

| attempt | gain typ / slow / fast (dB) | peak eff. typ / slow / fast (%) | back-off eff. (%) | OP1dB (dBm) | least mu | outcome |
|---|---|---|---|---|---|---|
| 1, first cut, VB2 ideal | 12.68 / 9.74 / 15.84 | 44.09 / 40.85 / 47.78 | 48.47 / 42.23 / 50.36 | 18.17 / 17.07 / 19.10 | 0.90 to 0.92 | bypass not seen, so superseded by 4 |
| 2, Nx = 6 (36 emitters), VB2 ideal | 13.86 / 11.01 / 16.96 | 38.95 / 36.54 / 41.79 | 49.26 / 43.53 / 48.08 | 16.95 / 15.74 / 18.03 | 0.90 to 0.92 | gains 1.2 dB, loses 5 points of peak efficiency |
| 3, ballast 4 um long, VB2 ideal | 12.99 / 9.99 / 16.24 | 45.39 / 42.28 / 48.30 | 48.91 / 42.69 / 49.90 | 18.05 / 16.77 / 19.06 | 0.87 to 0.90 | looked useful, so rerun as 5 |
| 4, first cut, VB2 through the feeds | 12.47 / 9.26 / 15.94 | 42.16 / 39.50 / 43.36 | 42.72 / 37.90 / 45.40 | 17.38 / 15.99 / 18.47 | 0.67 to 0.76 | kept |
| 5, ballast 4 um long, VB2 through the feeds | 12.74 / 9.48 / 16.30 | 43.46 / 39.67 / 43.82 | 41.63 / 34.24 / 44.61 | 17.18 / 15.07 / 18.43 | 0.57 to 0.69 | loses back-off efficiency at slow_hot, not kept |

Attempts 1 to 3 used a coarser staircase at the back-off load, which read fast_cold 3.5 points low, so their back-off figures compare only with each other. In attempt 5 the longer ballast droops 219 mV at slow_hot and pushes Q1 towards class C under drive.

No size in the design inputs closes the gain gap without breaking efficiency. The extracted input is 5.1 ohm more resistive than the schematic input, and the schematic reaches 13.6 to 20.4 dB at the same current. That points at the input feed of the layout (issue 10) and at Q1's current density (the sizing study of issue 12).

## Stability with inductance

`python -m anole.stability` inserts the connection inductances of `doc/inductance.md` (bypass loop 41.8 pH, emitter return 22.5 pH, output 20.9 pH) into the schematic, with VB2 through a 1 uH choke. It fails at every corner, at 1x and 2x, at 7.6 mA and at DC currents of 20 to 90 mA. In the `.ci/run` of the closing note, Re(Zout) falls to -7.3 to -22.5 ohm between 30 and 34 GHz at 1x, and to -16.0 to -37.5 ohm at 2x. With no inductance inserted, mu is still 0.32 to 0.66. At 7.6 mA it reads 0.621, 0.658 and 0.578 at typical, slow_hot and fast_cold, the same as the smallsignal bench on the schematic, whose run is a second simulation of the same figure.

We tried the sizes in the design inputs against it, at typical.

| bypass change | least mu with no inductance, 40 mA | least Re(Zout) at 1x, 7.6 mA |
|---|---|---|
| first cut, rsil 5 x 1 um, 39 um MIM | 0.351 | -10.98 ohm |
| rsil 5 x 3 um | 0.161 | |
| rsil 5 x 6 um | -0.011 | |
| 60 um MIM (5.4 pF) | 0.248 | -13.64 ohm |
| rsil 10 x 0.5 um | not drawn: the layout generator stops at "ground tab runs into the damping node" | |

More series resistance and more capacitance both make it worse. A larger capacitor moves the series resonance with the loop inductance down, and above it the base impedance is inductive. The bypass needs less inductance, that is, MIMs split against Q2's base bus (issue 10). The item stands in `signoff/pending`.

## Checks of the benches themselves

- **Settling.** At slow_hot with the ideal VB2 source, a five times longer settle (5 ns against 1 ns) moved OP1dB by 0.011 dB, peak efficiency by 0.04 points, back-off efficiency by 0.002 points and AM-PM by 0.10 degrees. The run took 3 min 11 s against about 1 min. After a jump from small signal to about 11 dBm, output power was within 0.1 dB of its final value 0.5 ns later. The thermal tail (rth cth = 5.4 ns) moved it 0.1 dB more over 40 ns.
- **Transient against AC.** At typical on the extracted cell with the ideal VB2 source, the load-pull's lowest step read a gain of 12.66 dB against 12.68 dB from the AC run of the smallsignal bench.
- **Gain prediction.** The tool's two-port prediction, with the match's available gain, reads 12.473 dB against 12.474 dB from a direct AC run. This comparison is a pytest case (0.05 dB).
- **Droop.** At slow_hot the droop of Q1's base node at the peak_y1 load read 100.6 mV. The kit's rppd of the ballast measures 219.9 ohm at slow_hot, and the base current rose from 25.1 to 481.1 uA, which gives 100.3 mV. The run used the ideal VB2 source.
- **Integration.** The trapezoidal rule and Gear agree within 0.03 points of peak efficiency and 0.07 dB of OP1dB on the extracted cell. Gear reads V_CB 0.04 to 0.08 V lower and back-off efficiency up to 0.8 points lower, so the benches keep the trapezoidal rule.
- **Oscillation.** The worst content between the harmonics of f0, up to the step past 3 dB compression, is -70 dBc at typical, -61 dBc at slow_hot and -57 dBc at fast_cold on the extracted cell. Deeper in compression, at the back-off load at fast_cold, a run with the ideal VB2 source showed -27 dBc at f0 +- f0/4.

## Run time

| run | time |
|---|---|
| one load-pull transient (18 steps, peak_y1, typical, ngspice alone, median of 3) | 18.7 s extracted, 17.7 s schematic |
| loadpull bench, three corners side by side on 8 cores | 67 s |
| `anole benches pa_unit` (two-port run and sizing) | about 3 s |
| stability check, 45 runs, 2 jobs | 18 s |

The load-pull transients were timed with `farm-bench` on this 8-core machine. The CI time on two cores is given in the closing note of issue 3.

## Not run

- The load-pull along the whole trajectory (issue 11), and the load-pull transient with the inductances inserted.
- Mismatch samples of the load-pull (the rows hold none).
- The power bench, so no bias power or sleep current.
- The attempts on the schematic, and attempts 2 and 3 with the current cascode base feeds.
