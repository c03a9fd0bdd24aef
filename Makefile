PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
CELLS := pa_unit

.PHONY: all views theory test pytest stability loop signoff density thermal terminated vcb characterise bypass devices map sizing review clean

all: views theory

# pip's own output, warnings included, goes to a log and is shown only when pip fails.
PIP := $(BIN)/pip install --disable-pip-version-check

$(BIN)/anole: pyproject.toml
	@echo "make: installing anole and its Python packages into $(VENV), about a minute; pip's output goes to $(VENV)/pip.log"
	$(PYTHON) -m venv $(VENV)
	@$(PIP) --upgrade pip > $(VENV)/pip.log 2>&1 || { tail -n 30 $(VENV)/pip.log; echo "make: pip failed, see $(VENV)/pip.log"; exit 1; }
	@$(PIP) -e '.[test]' >> $(VENV)/pip.log 2>&1 || { tail -n 30 $(VENV)/pip.log; echo "make: pip failed, see $(VENV)/pip.log"; exit 1; }
	@echo "make: installed $$($(BIN)/python -c 'import importlib.metadata as m; print(len(list(m.distributions())))') packages into $(VENV)"
	touch $@

# The bench networks are sized on the extracted cell, so extraction comes before them.
views: $(BIN)/anole
	for cell in $(CELLS); do $(BIN)/anole build $$cell || exit 1; done
	for cell in $(CELLS); do signoff extract signoff/$$cell.toml >/dev/null || exit 1; done
	for cell in $(CELLS); do $(BIN)/anole benches $$cell || exit 1; done

theory: $(BIN)/anole
	mkdir -p build/theory
	$(BIN)/anole theory --plots build/theory > build/theory/theory.txt
	cat build/theory/theory.txt

# Every step runs even when one before it fails, so a run always shows the sign-off verdict. The spec checks of one
# sign-off run took 1545 s in .ci/run pinned to two cores.
SIGNOFF_MINUTES := about 27 minutes
test: views theory
	status=0; \
	$(BIN)/python -m pytest -q || status=1; \
	$(BIN)/python -m anole.stability --jobs 2 || status=1; \
	$(BIN)/python -m anole.loopcheck || status=1; \
	echo "make: signoff run signoff/pa_unit.toml: DRC, LVS, extraction and the smallsignal and loadpull benches at every corner, $(SIGNOFF_MINUTES) on two cores; the verdict is its last line"; \
	signoff run signoff/pa_unit.toml || status=1; \
	$(BIN)/python -m anole.density || status=1; \
	$(BIN)/python -m anole.thermal --jobs 2 || status=1; \
	$(BIN)/python -m anole.terminated --jobs 2 || status=1; \
	$(BIN)/python -m anole.vcb || status=1; \
	exit $$status

pytest: views
	$(BIN)/python -m pytest -q

stability: views
	$(BIN)/python -m anole.stability --jobs 2

# The drawn bypass loop against bypass.loop_limit_ph of the design inputs
loop: views
	$(BIN)/python -m anole.loopcheck

signoff: views
	signoff run signoff/pa_unit.toml

# The current comes from the load-pull of the last sign-off run.
density: views
	$(BIN)/python -m anole.density

# The gating drive's currents come from the load-pull of the last sign-off run.
thermal: views
	$(BIN)/python -m anole.thermal --jobs 2

# The peak V_CB of the load-pull of the last sign-off run.
vcb: views
	$(BIN)/python -m anole.vcb

# The gating drive's currents come from the load-pull of the last sign-off run.
terminated: views
	$(BIN)/python -m anole.terminated --jobs 2

# Long form of the load-pull: every trajectory point, both ports, at the three RF corners, driven to the gating
# drive of the last sign-off run; then the collector-base check on all of it. Writes doc/trajectory_loadpull.txt
# and its plot.
characterise: views
	$(BIN)/python -m anole.characterise --jobs $(or $(JOBS),2) --out doc/trajectory_loadpull.txt
	$(BIN)/python -m anole.vcb --loadpull build/characterise \
	  --loads $$($(BIN)/python -c "import json; print(' '.join(json.load(open('build/pa_unit/bench.json'))['trajectory']))")

# The map of the extracted cell over emitter count, Q1 current and cascode base voltage, each point built, extracted
# and run in a tree of its own under build/map; about 250 CPU-minutes. Writes doc/map.json and doc/map.png.
map: views
	$(BIN)/python -m anole.map --jobs $(or $(JOBS),2) --out doc/map.json

# The sizing rule over doc/map.json against the specification's limits.
sizing: $(BIN)/anole
	$(BIN)/python -m anole.sizing

# About 1400 short runs, a few minutes on 4 jobs; writes the table of doc/bypass_study.md.
bypass: views
	$(BIN)/python -m anole.bypass --jobs 4 --out build/bypass_study.txt

# The npn13G2 figures of the kit model at the RF corners, about 70 short runs; writes doc/devices.txt.
devices: views
	$(BIN)/python -m anole.device --jobs 2 --out doc/devices.txt

# Short decks behind the second review's cases and the device model's drift with the time step, one folder each
# under build/review. Each corner include holds the locked corner's models and supplies with the design's cascode
# base voltage and quiescent current.
REVIEW_RUNS := follower_headroom:typical follower_headroom:slow_hot follower_headroom:leaky_hot sleep_decay:typical sleep_decay:leaky_hot \
	step_drift:slow_hot
SPICEINIT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

review: views
	for run in $(REVIEW_RUNS); do \
	  deck=$${run%%:*}; corner=$${run##*:}; dir=build/review/$$deck-$$corner; \
	  rm -rf $$dir; mkdir -p $$dir; cp $(SPICEINIT) $$dir/; \
	  ln -s $(CURDIR)/build $$dir/build; \
	  $(BIN)/anole corner pa_unit $$corner > $$dir/corner.inc || exit 1; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/review/$$deck.sp > run.out 2>&1) || exit 1; \
	  echo "$$deck at $$corner"; grep -E '^[a-z0-9_]+ = ' $$dir/run.out || exit 1; \
	done

clean:
	rm -rf build
