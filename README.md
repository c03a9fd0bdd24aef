# anole-drive

anole-drive sizes one unit cell of a current-mode outphasing power amplifier. It takes the cell's design inputs, writes the schematic from Jinja2 templates and draws the layout with klayout.db, so that both views come from one source. It then sizes the testbench networks on the extracted cell and load-pulls it at every corner. The method is proved on pa_unit, a 28 GHz npn13G2 cascode on IHP SG13G2.

The sizing rests on the current-mode Chireix theory of the outphasing PA dissertation, which `anole theory` prints and plots (`doc/theory.md`). Today the tool builds the RF core of pa_unit: Q1 and Q2 with 48 emitters each, the cascode base bypass with its damping resistor, the input DC block and the Q1 ballast. The small-signal and load-pull benches measure it, with ideal stand-ins for the bias network. The bias circuits and the register follow. What is still open stands in `signoff/pending`, and `doc/characterisation.md` holds the measured figures.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the `anole` package, builds every view of every cell into `build/`, extracts the cell and sizes its bench networks |
| `make test` | runs pytest, the stability check and `signoff run signoff/pa_unit.toml`, and fails when any of them fails |
| `make theory` | prints the Chireix and SILC figures at the design's B_CH R_L into `build/theory/theory.txt` and draws the theory plots there |
| `make stability` | the stability check alone |
| `make review` | the short decks behind the second review of the plan, one folder each under `build/review` |

`anole build pa_unit` renders `build/pa_unit/pa_unit.spice` from `cells/pa_unit.toml` and `templates/pa_unit.spice.j2`, and runs `layout/pa_unit.py`, which writes `build/gds/pa_unit.gds` and `build/pa_unit/paths.json`. A missing key, a value out of range or a value that is not a number stops the build with a message that names the key.

`anole benches pa_unit` runs an AC analysis of the extracted cell (`build/extracted/pa_unit.spice`, written by `signoff extract`) at the typical corner. From it the tool sizes the load network of each load point (traps at 2 f0 and 3 f0, feed, DC block and the stated Q of every reactance counted at f0) and the lossy L-section input match. It writes `build/pa_unit/bench.inc` for the benches and `build/pa_unit/bench.json` for people and tests. `--netlist` characterises another netlist, such as the schematic.

`anole theory` prints the special points of the Chireix combiner (the resistive crossings, x_switch, and theta and phi at each), Z_A and PF_A, and the two SILC end points with their load-modulation ratio, systematic AM-AM and AM-PM, in closed form and from a pair of idealised VCCS cells with a knee. `--b` and `--rl` replace the design's B_CH R_L and R_L, `--json` prints the same figures as JSON, and `--plots DIR` (or `none`) chooses where the plots go. A value out of range stops it with the name and range of the input.

`python -m anole.stability` inserts the connection inductances estimated from the drawn paths (`doc/inductance.md`), and twice them, into the schematic. It requires mu > 1 and a positive output resistance from 1 GHz to 100 GHz at the three RF corners, at rest and at DC currents up to that at 3 dB compression. While it fails, `make test` fails unless its item stands in `signoff/pending`. Then it prints OPEN, as signoff does.

## Benches

| bench | deck | post script | figures |
|---|---|---|---|
| smallsignal | `benches/smallsignal.sp` | `anole.smallsignal` | gain_db (the worse of the two peak-power loads), mu_min from 1 GHz to 100 GHz |
| loadpull | `benches/loadpull.sp` | `anole.loadpull` | op1db_dbm, eta_peak_pct, eta_backoff_pct, psat_dbm, am_pm_deg, vcb_peak_v, with the base currents and the droop of Q1's base node at 3 dB compression |

Both run inside `signoff run` on the extracted cell. The load-pull holds each drive step for `bench.settle_ns` plus ten periods and reads the last eight periods. Compression counts from the highest gain at any lower step. The post script refuses a sweep that never compresses by 3 dB, a window that is too short, and an output with content between the harmonics of f0 above -20 dBc.

## Tools

| tool | used for | how it is found |
|---|---|---|
| ngspice | benches, characterisation and the stability check | `ngspice` on PATH |
| KLayout | layout generation (Python module) and the kit's DRC deck | the `klayout` package in `.venv`, `klayout` on PATH |
| Magic | extraction inside sign-off | `magic` on PATH |
| Netgen | LVS inside sign-off | `netgen` on PATH |
| Verilator | the control register in benches, through d_cosim | `verilator` on PATH |
| signoff | sign-off of the cell, and the extraction that `make` uses | the installed `signoff` command on PATH |
| IHP SG13G2 | PDK: models, PCells, rule decks | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| Python packages | numpy, scipy, jinja2, klayout, psutil, matplotlib and scikit-rf (plots), pytest | installed into `.venv` by `make` from `pyproject.toml` |

The sign-off command is a tool the project needs, like the PDK, and is not part of this repository. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 and means that every failing item is listed in `signoff/pending` with its reason, so a cell with open items is never signed off even though `make test` passes. A missing tool or kit stops `.ci/run` with the names of what does not answer, and the kit's absence stops `anole benches`, the stability check and the tests that simulate with a message that names `PDK_ROOT`.

## CI

`.ci/run` installs the system packages it uses, checks that ngspice, klayout, magic, netgen and signoff answer, runs `make test` with an empty HOME and prints `signoff/pending` at the end.
