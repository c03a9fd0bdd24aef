# Characterisation of the pa_unit core

The first-cut core is six npn13G2 (Nx = 8) in each of Q1 and Q2, 48 emitters per device, with the cascode base at 1.5 V, the 39 um bypass MIM behind a 3 ohm rsil, a 30 um DC block and a 200 ohm rppd ballast. We measured it with the smallsignal and loadpull benches on the extracted netlist and on the schematic at the three RF corners, first with the benches as first written and again after the repairs of their measurement code. Every figure below comes from those benches and the runs named with it. All runs were made on 2026-12-20 from this repository.

## Conditions

The bias network is not built yet, so the benches use ideal stand-ins for it.

- Q1 carries 7.6 mA at every corner. The deck searches VB1 for that collector current, as the bias reference will set it. VB1 hangs from the VDD rail, so Q1's base current is drawn from VDD as the follower will draw it.
- VB2 is 1.5 V at DC. The smallsignal bench feeds it through a 1 uH choke, because the cascode base buffer runs on microamps at rest and only the bypass holds the base at RF. The loadpull bench feeds it through 20 nH in parallel with 47 ohm, a stand-in for the buffer under drive that is damped against the bypass, so that each drive step settles. The tool's AC run, from which the pin targets and the match are sized, used the 1 uH choke in the first runs and now uses the load-pull's feed (below).
- The load points are the plan's Y1'(1) = 40 + j17.3 mS, Y2'(1) = 40 - j17.3 mS and the 10 mS back-off point. Each is taken at the intrinsic collector, so the pin sees it minus the cell's output admittance.

An earlier set of runs tied VB2 straight to an ideal source. That shorts the cascode base at RF, so those runs never saw the bypass. Their figures appear only in the attempts below.

`anole benches pa_unit` sized the bench networks from a two-port AC run at typical and 7.6 mA. The table gives the first runs, with VB2 through the 1 uH choke.

| figure | extracted | schematic |
|---|---|---|
| output admittance at f0 | 0.53 + j33.05 mS | -0.90 + j24.97 mS |
| input impedance at f0 | 7.73 - j16.00 ohm | 2.63 - j17.87 ohm |
| peak_y1 pin target, load resistor | 39.47 - j15.75 mS, 26.13 ohm | 40.90 - j7.67 mS, 25.01 ohm |
| peak_y2 pin target, load resistor | 39.47 - j50.35 mS, 26.96 ohm | 40.90 - j42.27 mS, 25.76 ohm |
| back-off pin target, load resistor | 9.47 - j33.05 mS, 133.89 ohm | 10.90 - j24.97 mS, 109.13 ohm |
| input match (series L, shunt C at the source) | 205 pH, 237 fF, 0.80 dB loss | 181 pH, 381 fF, 1.39 dB loss |

Every pin target is inductive, so the tuning inductor goes to VCC and carries the DC feed. The extracted input is about 5.1 ohm more resistive than the schematic's, from the input wiring that extraction adds.

With VB2 through the load-pull's feed, the extracted cell's output admittance reads -0.03 + j32.33 mS and its input 7.73 - j16.26 ohm. The choke had left the cell in the load-pull at its target plus 0.56 + j0.72 mS. The pin targets are now 40.03 - j15.03, 40.03 - j49.63 and 10.03 - j32.33 mS, and the tool predicts 12.58 dB into the peak-power loads. One ngspice run reads the cell's output admittance at RF_OUT with the source and match at its input, and each load network alone at its pin (`test_networks_alone_present_their_targets_in_ngspice`). The cell read -0.027 + j32.331 mS against the tool's -0.027 + j32.325 mS, and cell and back-off network summed to 9.9996 + j0.006 mS against the 10 mS load.

## Results

### First runs

These are the figures of the benches as first written, with the output admittance taken through the 1 uH choke, the default transient tolerance, and V_CB read up to each load's own 3 dB compression. The extracted columns come from `signoff run signoff/pa_unit.toml` (small signal) and `signoff sim signoff/pa_unit.toml loadpull` (after the back-off staircase was added). The schematic columns come from `signoff sim ... --schematic` with bench networks sized on the schematic. The schematic load-pull at typical was run with Gear integration, because the trapezoidal rule aborts there (see the misses below). Gain is given as the nominal run and the range of the ten mismatch samples.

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

### After the measurement repairs

The figures below come from `signoff run signoff/pa_unit.toml` on this tree, with the networks sized through the load-pull's feed, reltol 1e-5 and the largest step at T/50 (see the convergence study below), and V_CB read at the gating drive. Gain is the range of the ten mismatch samples. The least mu is unchanged, because the smallsignal bench measures it on a second cell between 50 ohm ports.

| figure | limit | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| gain (dB), ten samples | >= 14 | 11.97 to 12.62 | 8.72 to 9.40 | 15.58 to 16.26 |
| OP1dB (dBm) | >= 15 | 17.30 | 15.80 | 18.48 |
| peak efficiency (%) | >= 40 | 42.70 | 39.30 | 44.04 |
| back-off efficiency (%) | >= 35 | 44.17 | 39.25 | 47.39 |
| Psat at 3 dB (dBm), stretch | >= 18 | 18.02 | 16.65 | 19.03 |
| AM-PM (deg), stretch | <= 10 | 5.40 | 5.90 | 12.75 |
| least mu, stretch | >= 1 | 0.722 | 0.759 | 0.671 |
| gating drive (dBm available) | | 9.12 | 11.51 | 6.29 |
| peak V_CB at the gating drive (V), stretch | <= 3.8 | 3.44 | 3.00 | 3.86 |
| V_CB of the top step, for information (V) | | 3.46 | 3.01 | 3.87 |
| DC collector current at the gating drive (mA) | | 71.2 | 56.4 | 87.0 |

The gating drive is set at every corner by the peak_y1 load, which saturates lower than peak_y2. The peak V_CB sits at the back-off load at every corner, at the gating drive, and at fast_cold it passes the least BVCBO of the process specification (3.86 V against 3.8 V), by 0.06 V. The first runs read 3.28 V there, because they stopped the back-off load at its own 3 dB compression (about -7 dBm available at fast_cold), some 13 dB below the gating drive. The convergence study below reads 3.862 to 3.864 V at fast_cold at every step and tolerance that ran, so this figure does not rest on the step.

The other changes against the first runs have two causes, which the convergence study separates at slow_hot. Sizing the networks through the load-pull's feed, with the longer staircases, moved peak efficiency by -0.46 points and back-off efficiency by +1.13 points at the default tolerance (39.05 and 39.02 % against 39.50 and 37.90 %). The tighter tolerance then moved OP1dB by -0.15 dB, Psat by -0.17 dB and both efficiencies by about +0.24 points. Peak efficiency at slow_hot now misses by 0.70 points instead of 0.50, and gain at slow_hot by 5.28 dB instead of 5.17 dB.

The load-pull also reads, at 3 dB compression, what the bias network must supply. The table gives the first runs, and the repaired runs read 46.5, 114.4 and 11.9 mV of droop and 239, 544 and 67 uA of Q1 base current at typical, slow_hot and fast_cold.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| droop of Q1's base node behind the ballast (mV) | 36.9 | 98.9 | 8.0 |
| Q1 base current (uA) | 191.7 | 472.1 | 45.8 |
| Q2 base current, least to most (uA) | +17.0 to +123.2 | +63.6 to +318.8 | -127.7 to -15.9 |
| largest DC collector current of any step (mA) | 80.7 | 60.4 | 108.0 |

## Convergence of the load-pull

`python -m anole.convergence` ran the load-pull of slow_hot, the corner that binds, at largest steps of T/50 to T/400 and tolerances of 1e-3 to 1e-6, and of fast_cold at T/50 to T/200 and 1e-4 to 1e-6, each with the repaired networks on the extracted cell. Its tables are committed as `doc/convergence.txt` and `doc/convergence_fast_cold.txt`, each with the command that made it. At slow_hot:

| step | reltol | OP1dB (dBm) | Psat (dBm) | peak eff. (%) | back-off eff. (%) | V_CB (V) |
|---|---|---|---|---|---|---|
| T/50 | 1e-3 | 15.952 | 16.811 | 39.045 | 39.024 | 3.020 |
| T/50 | 1e-4 | 15.887 | 16.753 | 39.194 | 39.046 | 3.020 |
| T/50 | 1e-5 | 15.801 | 16.646 | 39.295 | 39.249 | 3.003 |
| T/50 | 1e-6 | 15.669 | 16.461 | 39.212 | 39.227 | 2.911 |
| T/100 | 1e-5 | 15.796 | 16.643 | 39.293 | 39.210 | 3.003 |
| T/100 | 1e-6 | 15.670 | 16.461 | 39.212 | 39.213 | 2.931 |
| T/200 | 1e-5 | 15.729 | 16.541 | 39.264 | 39.224 | 2.994 |
| T/200 | 1e-6 | 15.667 | 16.460 | 39.210 | 39.202 | 2.899 |
| T/400 | 1e-5 | 15.578 | 16.328 | 39.037 | 39.187 | 2.960 |
| T/400 | 1e-6 | 15.562 | 16.310 | 39.020 | 39.183 | 2.971 |

The figures do not settle as the step shrinks. At reltol 1e-5, T/50 and T/100 agree within 0.005 dB and 0.04 points, but T/200 reads 0.07 dB lower OP1dB and 0.10 dB lower Psat, and T/400 0.22 and 0.32 dB lower than T/100. A tighter tolerance moves them the same way, because it makes the simulator take smaller steps, and reltol 1e-6 aborts with "timestep too small" in Q1 at fast_cold at every step. At fast_cold, at reltol 1e-5, the figures hold within 0.005 dB and 0.03 points from T/50 to T/200, while going from 1e-4 to 1e-5 moves the efficiencies by up to 0.25 points.

The cause is the device model, not the bench. The short deck `benches/review/step_drift.sp` (`make review`, run once at slow_hot) drives one npn13G2 (Nx = 8) with a 28 GHz sine into an AC-coupled base and reads, after ten time constants of the base coupling, a mean base voltage of 0.781, 0.780, 0.776, 0.769 and 0.761 V and a mean collector current of 29.48, 29.36, 29.08, 28.65 and 28.07 mA at T/100, T/200, T/400, T/800 and T/1600. Scratch runs (not kept) found the drift in the full load-pull deck with plain resistors in place of rppd and rsil and with a SIN source in place of the B-source, and in the single stage with self-heating off and with the transit-time, junction or overlap capacitances of a copy of the model card set to zero. In the single stage it vanished (0.14 mV between T/100 and T/800, against 4.0 mV) with the epi charge of the quasi-saturation model, qco = 1e-18 C in the kit's card, set to 1e-25 C. With the card as it is, the stage's mean base voltage (self-heating off) reads 0.803, 0.802, 0.796, 0.780, 0.774 and 0.771 V at T/100, T/400, T/1600, T/3200, T/6400 and T/12800, so the model's own limit lies about 35 mV below the quasi-static reading and needs steps of a few femtoseconds, which a load-pull staircase cannot afford.

We keep the bench at T/50 and reltol 1e-5. There the next finer step moves every judged figure by less than 0.05 dB and 0.1 points at both corners, and the run completes at every corner. The next tighter tolerance moves OP1dB by -0.13 dB and Psat by -0.19 dB at slow_hot, so the study's criterion is met for the step and not for the tolerance. This stands in `signoff/pending` as `miss:loadpull:step_drift`, with the spread seen. Read against it, the compression row at slow_hot has 0.80 dB of margin at the bench setting and 0.47 dB at the lowest reading of the study with reltol at 1e-4 or tighter (15.47 dBm at T/400 and 1e-4), and the peak efficiency row misses by 0.70 points at the bench setting and by up to 1.04 points in the study.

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

No size in the design inputs closes the gain gap without breaking efficiency. The extracted input is 5.1 ohm more resistive than the schematic input, and the schematic reaches 13.6 to 20.4 dB at the same current. That points at the input feed of the layout and at Q1's current density, which the sizing study weighs.

## Stability with inductance

`python -m anole.stability` inserts the connection inductances of `doc/inductance.md` (bypass loop 40.6 pH, emitter return 22.5 pH, output 20.9 pH) into the schematic, with VB2 through a 1 uH choke. It fails at every corner, at 1x and 2x, at 7.6 mA and at DC currents of 20 to 90 mA. In a run on this tree with the via heights of the kit's 2.5D stack, Re(Zout) falls to -6.9 to -21.7 ohm between 30 and 34 GHz at 1x, and to -15.5 to -36.7 ohm at 2x. With no inductance inserted, mu is still 0.32 to 0.66. The first runs, with the bypass loop at 41.8 pH from via heights that counted each metal twice, read -7.3 to -22.5 ohm and -16.0 to -37.5 ohm. At 7.6 mA it reads 0.621, 0.658 and 0.578 at typical, slow_hot and fast_cold, the same as the smallsignal bench on the schematic, whose run is a second simulation of the same figure.

We tried the sizes in the design inputs against it, at typical.

| bypass change | least mu with no inductance, 40 mA | least Re(Zout) at 1x, 7.6 mA |
|---|---|---|
| first cut, rsil 5 x 1 um, 39 um MIM | 0.351 | -10.98 ohm |
| rsil 5 x 3 um | 0.161 | |
| rsil 5 x 6 um | -0.011 | |
| 60 um MIM (5.4 pF) | 0.248 | -13.64 ohm |
| rsil 10 x 0.5 um | not drawn: the layout generator stops at "ground tab runs into the damping node" | |

More series resistance and more capacitance both make it worse. A larger capacitor moves the series resonance with the loop inductance down, and above it the base impedance is inductive. The bypass needs less inductance, that is, MIMs split against Q2's base bus. The item stands in `signoff/pending`.

## Checks of the benches themselves

- **Settling.** At slow_hot with the ideal VB2 source, a five times longer settle (5 ns against 1 ns) moved OP1dB by 0.011 dB, peak efficiency by 0.04 points, back-off efficiency by 0.002 points and AM-PM by 0.10 degrees. The run took 3 min 11 s against about 1 min. After a jump from small signal to about 11 dBm, output power was within 0.1 dB of its final value 0.5 ns later. The thermal tail (rth cth = 5.4 ns) moved it 0.1 dB more over 40 ns.
- **Transient against AC.** At typical on the extracted cell with the ideal VB2 source, the load-pull's lowest step read a gain of 12.66 dB against 12.68 dB from the AC run of the smallsignal bench.
- **Gain prediction.** The tool's two-port prediction, with the match's available gain, reads 12.473 dB against 12.474 dB from a direct AC run. This comparison is a pytest case (0.05 dB).
- **Least mu from a second formula.** `test_the_bench_deck_at_typical` runs `benches/smallsignal.sp` at typical on the extracted cell, and takes the least mu again from the same S-parameters as the distance from the origin to scikit-rf's load stability circle. Both read 0.7218 at 11 GHz, within 1e-4. The same test holds |S21| above ten times |S12| at f0, and the stability check and the post script refuse a table where |S21| is not above |S12| at f0. A copy of the stability check with its two ports swapped failed its one-run test on that refusal. That deck reads 12.37 dB into peak_y1 at typical against the tool's 12.58 dB, which assumes the load-pull's feed rather than the 1 uH choke.
- **Droop.** At slow_hot the droop of Q1's base node at the peak_y1 load read 100.6 mV. The kit's rppd of the ballast measures 219.9 ohm at slow_hot, and the base current rose from 25.1 to 481.1 uA, which gives 100.3 mV. The run used the ideal VB2 source.
- **Integration.** The trapezoidal rule and Gear agree within 0.03 points of peak efficiency and 0.07 dB of OP1dB on the extracted cell. Gear reads V_CB 0.04 to 0.08 V lower and back-off efficiency up to 0.8 points lower, so the benches keep the trapezoidal rule.
- **Oscillation.** The worst content between the harmonics of f0, up to the step past 3 dB compression, is -70 dBc at typical, -61 dBc at slow_hot and -57 dBc at fast_cold on the extracted cell. Deeper in compression, at the back-off load at fast_cold, a run with the ideal VB2 source showed -27 dBc at f0 +- f0/4.

## Run time

| run | time |
|---|---|
| one load-pull transient (18 steps, peak_y1, typical, ngspice alone, median of 3), first runs | 18.7 s extracted, 17.7 s schematic |
| loadpull bench, three corners side by side on 8 cores, first runs | 67 s |
| loadpull bench at slow_hot, one run on one pinned core, reltol 1e-5 and 19, 19 and 29 steps | 130 s |
| `anole benches pa_unit` (two-port run and sizing) | about 3 s |
| stability check, 45 runs, 2 jobs | 18 s |

The load-pull transients were timed with `farm-bench` on this 8-core machine.

## Not run

- The load-pull along the whole trajectory, and the load-pull transient with the inductances inserted.
- The schematic columns and the attempts after the measurement repairs.
- A load-pull at steps near the device model's own limit (a few femtoseconds).
- Mismatch samples of the load-pull (the rows hold none).
- The power bench, so no bias power or sleep current.
- The attempts on the schematic, and attempts 2 and 3 with the current cascode base feeds.
