# anole-drive

anole-drive sizes one unit cell of a current-mode outphasing power amplifier. It takes the cell's design inputs, writes the schematic from Jinja2 templates and draws the layout with klayout.db, so that both views come from one source. The method is proved on pa_unit, a 28 GHz npn13G2 cascode on IHP SG13G2.

Today the tool builds the RF core of pa_unit: Q1 and Q2 with 48 emitters each, the cascode base bypass with its damping resistor, the input DC block and the Q1 ballast. The benches, the bias circuits and the register follow. What is still open stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv`, installs the `anole` package and builds every view of every cell into `build/` |
| `make test` | runs pytest and then `signoff run signoff/pa_unit.toml`, and fails when either fails |

`anole build pa_unit` renders `build/pa_unit/pa_unit.spice` from `cells/pa_unit.toml` and `templates/pa_unit.spice.j2`, and runs `layout/pa_unit.py`, which writes `build/gds/pa_unit.gds`. A missing key, a value out of range or a value that is not a number stops the build with a message that names the key.

## Tools

| tool | used for | how it is found |
|---|---|---|
| ngspice | benches and characterisation | `ngspice` on PATH |
| KLayout | layout generation (Python module) and the kit's DRC deck | the `klayout` package in `.venv`, `klayout` on PATH |
| Magic | extraction inside sign-off | `magic` on PATH |
| Netgen | LVS inside sign-off | `netgen` on PATH |
| Verilator | the control register in benches, through d_cosim | `verilator` on PATH |
| signoff | sign-off of the cell | the installed `signoff` command on PATH |
| IHP SG13G2 | PDK: models, PCells, rule decks | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

The sign-off command is a tool the project needs, like the PDK, and is not part of this repository. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## CI

`.ci/run` installs the system packages it uses, checks that ngspice, klayout, magic, netgen and signoff answer, runs `make test` with an empty HOME and prints `signoff/pending` at the end.
