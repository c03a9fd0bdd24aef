# anole-drive

anole-drive sizes one unit cell of a current-mode outphasing power amplifier. It takes the cell's design inputs, writes the schematic from Jinja2 templates and draws the layout with klayout.db, so that both views come from one source. It then sizes the testbench networks on the extracted cell and load-pulls it at every corner. The method is proved on pa_unit, a 28 GHz npn13G2 cascode on IHP SG13G2.

The sizing rests on the current-mode Chireix theory of the outphasing PA dissertation, which `anole theory` prints and plots (`doc/theory.md`). Today the tool builds the RF core of pa_unit: Q1 and Q2 with 56 emitters each (seven npn13G2 of Nx = 8), Q1 at 9 mA and the cascode base at 1.5 V, the cascode base bypass with its damping resistor, the input DC block and the Q1 ballast. The small-signal and load-pull benches measure it, with ideal stand-ins for the bias network. The bias network, the sleep switches and the power-down register are not built yet. What is still open stands in `signoff/pending`. After `make test`, `build/signoff/pa_unit/spec/table.md` holds every row of the specification with its worst figure, corner and status, and `doc/characterisation.md` holds the measured figures with the runs that made them.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv` and installs the `anole` package (pip's output goes to `.venv/pip.log`), builds every view of every cell into `build/` with a summary of each, extracts the cell and sizes its bench networks, then runs `make theory` |
| `make test` | runs pytest, the stability check, the bypass loop check, `signoff run signoff/pa_unit.toml`, the current-density check, the electrothermal check, the terminated stability check and the collector-base check, and fails when any of them fails. It prints a line before sign-off, which then runs for about 27 minutes on two cores without output. A sign-off verdict of SIGNOFF OPEN exits 0 (see below). |
| `make theory` | prints the Chireix and SILC figures at the design's B_CH R_L into `build/theory/theory.txt` and draws the theory plots there |
| `make stability` | the stability check alone |
| `make loop` | the bypass loop check alone |
| `make density` | the current-density check alone, at the current of the last sign-off run |
| `make thermal` | the electrothermal check alone, at the currents of the last sign-off run |
| `make terminated` | the terminated stability check alone, at the currents of the last sign-off run |
| `make vcb` | the collector-base check alone, on the load-pull of the last sign-off run |
| `make characterise` | the long form of the load-pull: every trajectory point, both ports, at the three RF corners, then the collector-base check on it; `JOBS=N` runs N at once (default 2) |
| `make devices` | the npn13G2 figures of the kit model at the RF corners into `doc/devices.txt` |
| `make map` | the map of the extracted cell over emitter count, Q1 current and cascode base voltage into `doc/map.json` and `doc/map.png`, about 230 CPU-minutes; `JOBS=N` runs N at once |
| `make sizing` | the sizing rule over `doc/map.json`, with each choice and the figure that set it |
| `make bypass` | the bypass study of `doc/bypass_study.md`, about 1400 short runs, into `build/bypass_study.txt` |
| `make review` | the short decks behind the second review (`doc/design_review.rst`) and the one that shows the device model's drift with the time step (`doc/characterisation.md`), one folder each under `build/review`, with corner includes written by `anole corner` |

`anole build pa_unit` writes `build/pa_unit/sizing.json`, the one source of the sizes that both views read (today the override keys of `cells/pa_unit.toml`, which the build prints as overrides until a sizing rule fills it), renders `build/pa_unit/pa_unit.spice` from it and `templates/pa_unit.spice.j2`, and runs `layout/pa_unit.py --sizing build/pa_unit/sizing.json`, which writes `build/gds/pa_unit.gds`, `build/pa_unit/paths.json` (path segments for the inductance estimate) and `build/pa_unit/currents.json` (current paths for the density check). Both views are made in a temporary folder and moved into `build/` only when both succeed. When the build fails, no view of the cell is left in `build/`, not even an older one, so sign-off never reads a netlist and a layout of different inputs. Every build, good or failed, first removes the views derived from the older cell (`build/extracted/pa_unit.spice`, `bench.inc` and `bench.json`) and names them, so `signoff extract` and `anole benches` must run again, as `make` does. A successful build prints the devices, the emitter count, the MIM values and the layout's bounding box. `--root DIR` builds the tree at DIR, its templates and layout generator included.

Every design input has a range: the PCells' own limits for sizes (1.14 um to 1 mm for a cmim side, 0.5 um to 1 mm for an rsil or rppd side), Nx from 2 to 10 (the PCell takes Nx = 1, but its collector strip is too low for the Via1 of the core's collector straps), up to 32 devices per column, and a physical range for f0 (1 GHz to 200 GHz), VCC (up to 5 V) and the target power (-30 dBm to 40 dBm). The `cell` key must equal the file's name. A key or section that the loader does not read stops the build with its name and the names it expected, for example `anole: cells/pa_unit.toml: design.vdd_v: unknown key in section [design], which takes f0_hz, r_load_ohm, b_ch_rl, vcc_v, p_peak_dbm, bench_q (did you mean vcc_v?)` (the message gives the full path). An empty file says so. A missing key, a value out of range or a value that is not a number stops the build with a message that names the key, for example `anole: cells/pa_unit.toml: bypass.damping_l_um: 1000000000.0 out of range, must be at most 1000.0` (the message gives the full path). A conflict found while drawing names the keys that cause it, for example `anole: layout: bypass.damping_w_um, bypass.mim_w_um: the bypass top plate does not reach under the damping resistor`, and the generator refuses any shape more than 1 mm from the cell's origin.

The core is drawn as two columns of rows, Q1 at the left and Q2 to its right, half a row higher, so that each Q1 collector band runs straight across to the Q2 emitter that faces it. No bus joins the rows, so each Q1 and the Q2 above it share a mid node of their own (MID0 to MID7 in the schematic), and a hot Q2 can't draw current from the other rows. The high-current paths are bands of stacked metal between the rows: Q1 collectors to Q2 emitters on Metal2 and Metal3, Q2 collectors to the RF_OUT bus on Metal4, Metal5 and TopMetal1, and Q1 emitters straight up to ground on Metal5 and TopMetal1 over the Q1 column. Ground returns sideways from every row on TopMetal1 and TopMetal2 to a ground bar on each side of the RF_OUT bus (GND is labelled on the inner one), and two TopMetal2 ground bars lie above and below the RF_IN pad, tied to the same plates. Both RF ports are on TopMetal2 with ground 2.1 um away on each side. The Q2 base bus has a Metal5 strap, stitched to it between the bands.

`anole benches pa_unit` runs an AC analysis of the extracted cell (`build/extracted/pa_unit.spice`, written by `signoff extract`) at the typical corner. From it the tool sizes the load network of each load point (traps at 2 f0 and 3 f0, feed, DC block and the stated Q of every reactance counted at f0) and the lossy L-section input match. The AC run feeds the cascode base through the load-pull's feed (`bench.cascode_feed_nh` in parallel with `bench.cascode_feed_ohm`), so that the cell in the load-pull sees each load at its intrinsic collector. It writes `build/pa_unit/bench.inc` for the benches and `build/pa_unit/bench.json` for people and tests, and removes both first, so a failed run leaves neither. It refuses to run when the built netlist was not rendered from the present design inputs, when the extracted netlist is missing, or when it is older than the built netlist or GDS, and names the command that makes the missing view. `--netlist` characterises another netlist, such as the schematic, and writes into `build/pa_unit/benches_NAME` for a netlist NAME.spice, so the include that sign-off reads stays as it was. `--out` chooses the folder. When it is `build/pa_unit`, the command says that it replaced the include of the benches.

`anole theory` prints the special points of the Chireix combiner (the resistive crossings, x_switch, and theta and phi at each), Z_A and PF_A, and the two SILC end points with their load-modulation ratio, systematic AM-AM and AM-PM, in closed form and from a pair of idealised VCCS cells with a knee. `--b` and `--rl` replace the design's B_CH R_L and R_L, within the ranges of the design file (b in (0, 1], R_L in (0, 1000] ohm), `--json` prints the same figures as JSON, and `--plots DIR` (or `none`) chooses where the plots go. The plots are drawn at the b in use and beside it at the b of the dissertation's figures (`doc/theory.md`). A value out of range or NaN stops it with the name and range of the input, a pair run that does not converge names b, R_L and the run, and a plot folder that can't be made is named with the reason.

`anole corner pa_unit CORNER` prints the include that the short decks of `make review` run with: the models, temperature, VDD and VCC of the locked corner in `signoff/pa_unit.limits.toml`, with VB2 and Q1's quiescent current from the design inputs.

`python -m anole.stability` inserts the connection inductances estimated from the drawn paths (`doc/inductance.md`), and twice them, into the schematic. It requires mu > 1 and a positive output resistance from 1 GHz to 100 GHz at the three RF corners, at rest and at DC currents up to that at 3 dB compression. While it fails, `make test` fails unless its item stands in `signoff/pending`. Then it prints OPEN, as signoff does. Only measured instability can stand as OPEN. A run that fails to start, crashes, prints no figure, misses its collector current by more than 2 % or shows |S21| no larger than |S12| at f0 (input and output swapped) makes the check FAIL whatever the list says, and its row of the table prints no measured figure.

`python -m anole.loopcheck` compares the drawn loop of the cascode base bypass with `bypass.loop_limit_ph` of the design inputs, the largest loop at which the bypass study finds Re(Zout) > 0 from 1 GHz to 100 GHz at every RF corner with the drawn network (`doc/bypass_study.md`). The drawn loop is the estimate of the worst row's bypass path (`doc/inductance.md`) plus the plate inductance that the kit's RF MIM model (`cap_rfcmim`) books for a plate of the bypass MIM's size, since `cap_cmim` and extraction book none. The loop must stay under the limit. While it does not, `make test` fails unless `release1:loadpull:corners:bypass_loop` stands in `signoff/pending`, and then it prints OPEN. A missing estimate, limit or model line fails whatever the list says.

`python -m anole.density` holds every high-current path of the drawn cell to the current limits of the kit's process specification (section 2.15, average current at 105 C), which the kit's DRC deck does not check. The layout generator writes the paths into `build/pa_unit/currents.json`: each Q1 emitter up to ground, each Q1 collector across to its Q2 emitter, each Q2 collector to RF_OUT, the ground plates and the two halves of the RF_OUT bus, each with its share of the cell's DC current. The check reads the GDS, finds the narrowest cross-section of every metal leg, adding layers drawn in parallel, and counts the cuts of every layer change. The current is the largest DC collector current at the gating drive over the corners of the last sign-off run (`idc_gating_ma` of the load-pull), or `--current-ma`. It prints the ratio of current to limit for every leg and layer and the worst ratio of each layer, and fails when a ratio passes 1, a path can't be traced or a layer, file or figure is missing.

`python -m anole.thermal` computes the electrothermal loop gain of the hottest Q1 and Q2 device (the kit's rth times the rise of its dissipated power with temperature) at slow_hot, typical and fast_cold, at rest and at the gating drive's DC current of the last sign-off run, by formula and by a second simulation that steps the device's temperature, and fails when either passes 0.5 (`doc/thermal.md`).

`python -m anole.wiring` estimates the DC resistance of every drawn current path of `build/pa_unit/currents.json` (sheet resistance along the narrowest cross-sections, cut resistance from the kit's ITF) and prints it per device row and pin. With `--loadpull` it runs the load-pull at typical on the extracted cell as extracted and with those resistances and the connection inductances in series with the device pins (`--parts` adds only one of the two), because extraction leaves both out (`doc/inductance.md`, Wiring resistance).

`python -m anole.bypass` runs the schematic core with bypass networks (MIM size, series damping, an R-C leg) and the bypass loop inductance swept from 0 to 60 pH, and prints for each network the largest loop at which Re(Zout) stays positive at every RF corner (`doc/bypass_study.md`). It is a study and not a gate, and the chosen network is not drawn yet.

`anole benches pa_unit` also writes the trajectory of loads (`python -m anole.trajectory`): Y1'(x) and Y2'(x) of the Chireix combiner at the intrinsic collector from x = 1 down to x_switch on 18 points (a grid even in back-off with the peak, the two resistive crossings and x_switch merged in), below which the load stays at the x_switch point. It writes `build/pa_unit/trajectory.json`, a Smith chart `build/pa_unit/trajectory_smith.png` at the collector and at the pin, and `build/pa_unit/trajectory.inc`, the load network of every point and port at the pin, rendered from `templates/trajectory.inc.j2`, so that the pin presents Y'(x) less the cell's output admittance. The rows' three load points (`peak_y1`, `peak_y2` and `backoff`, the resistive crossing at 6 dB) are taken from the same formulas, so no load is typed into the design inputs.

`python -m anole.characterise` (`make characterise`) load-pulls the extracted cell at every trajectory point and port at typical, slow_hot and fast_cold, each point in its own transient and folder under `build/characterise/CORNER/POINT/`, with a staircase from small signal up to the gating drive that the last sign-off run found for its corner. It writes the collector efficiency at the gating drive against back-off, beside ideal class B and an idealised VCCS cell on the same trajectory, into `doc/trajectory_loadpull.txt` and `doc/trajectory_loadpull.png`, and lays out each corner's step tables and a post.log so that the collector-base check reads the long form with `--loadpull build/characterise --loads ...`.

`python -m anole.terminated` is the terminated stability check. It runs the extracted cell with the estimated connection inductances at 1x and 2x, terminated as the benches use it: the source and input match at RF_IN, the load network of each of the three load points at RF_OUT, and at VB1 and VB2 stand-ins of the planned base follower and cascode base buffer (an npn13G2 follower each, fed from a reference node of two junctions at `bias.reference_ua`, carrying its standing current plus the pin's DC current, coupled to the pin through 1 uF while a 1 H choke from an ideal source holds the pin's DC). At every RF corner, at rest and at the DC current of the gating drive of the last sign-off run, a 1 mA pulse of 2 ps goes into the mid node of the first row, RF_OUT and Q1's base node in turn. Each response must fall to 1/`stability.kick_decay` of its peak over the last two of `stability.kick_periods` periods of f0 and must not grow. Beside it the check prints the one-port view: at RF_IN, RF_OUT, VB1 and VB2, the real part of the cell's impedance plus the termination's where the imaginary part crosses zero, from 1 MHz to 100 GHz; it never passes or fails the cell. While the gate fails, `make test` fails unless `release1:loadpull:corners:terminated_stability` stands in `signoff/pending`, and then it prints OPEN. A run that does not finish, a missing or garbled table, a missing ngspice or a bias off its target by more than 2 % fails whatever the list says. Each case has its own folder under `build/terminated/`, for example `typical-rest-1x-peak_y1`.

`python -m anole.vcb` holds the peak V_CB of the cascode device under 3.8 V, the least BVCBO of npn13G2 in the kit's process specification, at every load point and RF corner of the last sign-off run's load-pull. It reads each load's step table up to the gating drive, interpolating at the drive as the bench does, and requires the result to agree with the bench's own `vcb_peak_<load>_v` within 1 mV. While a point reaches 3.8 V, `make test` fails unless `release1:loadpull:corners:collector_base` stands in `signoff/pending`, and then it prints OPEN. A missing folder, table, point or figure fails whatever the list says. `--loads` takes other load names, so the same check reads the long form's folders.

The core is sized by a rule over a map of the extracted cell. `python -m anole.device` reads beta, fT, fmax, the output capacitance, the cascode knee and the load line from the kit model (`doc/devices.txt`). `python -m anole.map` draws, extracts and runs every point of a grid of emitter counts, Q1 currents and cascode base voltages in a tree of its own under `build/map/`, and records gain at the worst of ten mismatch samples, peak efficiency, OP1dB, V_CB and bias power with and without Q2's avalanche (`doc/map.json`). `python -m anole.sizing` chooses the point, or the temperature-tracking cascode base law between two points, that holds the most rows of the specification with the largest least margin, and names the row that binds. The cell is drawn at its choice (`doc/characterisation.md`), but the build still takes the sizes from the override keys of `cells/pa_unit.toml`.

`python -m anole.attempts` runs the extracted cell with the added damping of the attempts at unconditional stability, with and without the connection inductances, and prints the least mu of each corner with its cost in gain, peak efficiency and OP1dB (`doc/unconditional_stability.md`). It is a study, not a gate, and none of its elements is in the cell.

`python -m anole.convergence` runs the load-pull deck of one corner (slow_hot unless `--corner` names another) on the extracted cell at a grid of largest time steps and transient tolerances, one run folder each under `build/convergence`, and prints OP1dB, Psat, both efficiencies, AM-PM, V_CB and the gating drive of each setting with the change at the next finer step and tolerance. `--out FILE` also writes the table. `doc/convergence.txt` (slow_hot) and `doc/convergence_fast_cold.txt` are its output for the first cut (48 emitters per device) and were not repeated on the 64-emitter core or on the cell as built, and a test holds the bench's step and tolerance against the first.

## Benches

| bench | deck | post script | figures |
|---|---|---|---|
| smallsignal | `benches/smallsignal.sp` | `anole.smallsignal` | gain_db (the worse of the two peak-power loads), mu_min from 1 GHz to 100 GHz |
| loadpull | `benches/loadpull.sp` | `anole.loadpull` | op1db_dbm, eta_peak_pct, eta_backoff_pct, psat_dbm, am_pm_deg, vcb_peak_v at the gating drive, with the base currents and the droop of Q1's base node at 3 dB compression |

Both run inside `signoff run` on the extracted cell. The load-pull holds each drive step for `bench.settle_ns` plus ten periods and reads the last eight periods, with the largest time step and the tolerance that the design inputs give (`bench.points_per_period`, `bench.reltol`), chosen by the convergence study in `doc/characterisation.md`. Compression counts from the highest gain at any lower step. The largest efficiency is taken over every step up to 3 dB compression and the largest phase change over every step up to 1 dB, each including the interpolated crossing.

The gating drive of a corner is the available power at which the peak-power load with the lower saturated power reaches 3 dB compression, plus `bench.overdrive_db`. Every staircase must reach it, the back-off load's too, since an outphasing cell sees that load at full drive. vcb_peak_v is the largest collector-base voltage of the cascode device at or below the gating drive over the three loads, and vcb_top_v, from all steps, is printed for information only. The post script refuses a sweep that never compresses by 3 dB, a staircase that ends below the gating drive, a window that is too short, and an output with content between the harmonics of f0 above -20 dBc up to the later of the 3 dB step and the gating step.

## Tools

| tool | used for | how it is found |
|---|---|---|
| ngspice | benches, characterisation and the stability check | `ngspice` on PATH |
| KLayout | layout generation (Python module) and the kit's DRC deck | the `klayout` package in `.venv`, `klayout` on PATH |
| Magic | extraction inside sign-off | `magic` on PATH |
| Netgen | LVS inside sign-off | `netgen` on PATH |
| signoff | sign-off of the cell, and the extraction that `make` uses | the installed `signoff` command on PATH |
| IHP SG13G2 | PDK: models, PCells, rule decks, the 2.5D layer stack of the inductance estimate | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Python packages | numpy, scipy, jinja2, klayout, psutil, matplotlib and scikit-rf (plots), pytest | installed into `.venv` by `make` from `pyproject.toml` |

The sign-off command is a tool the project needs, like the PDK, and is not part of this repository. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in `signoff/pending` with its reason, so a cell with open items is never signed off even though `make test` passes. A missing tool or kit stops `.ci/run` with the names of what does not answer, for example `ci: these tools do not answer: magic netgen` or `ci: the ihp-sg13g2 kit is not under /opt/pdk`. The kit's absence stops `anole build`, `anole benches` and the stability check with a message that names `PDK_ROOT`. In pytest every test that simulates or draws with the kit then fails before it starts, with `the ihp-sg13g2 kit is not under DIR (...); set PDK_ROOT to the folder holding it`, and the header of the pytest run says the same.

## CI

`.ci/run` installs the system packages it uses, checks that ngspice, klayout, magic, netgen and signoff answer, runs `make test` with an empty HOME and prints `signoff/pending` at the end.
