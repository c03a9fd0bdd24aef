PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
CELLS := pa_unit

.PHONY: all views test pytest signoff clean

all: views

$(BIN)/anole: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

views: $(BIN)/anole
	for cell in $(CELLS); do $(BIN)/anole build $$cell || exit 1; done

# Both steps run even when the first fails, so a run always shows the sign-off verdict.
test: views
	status=0; \
	$(BIN)/python -m pytest -q || status=1; \
	signoff run signoff/pa_unit.toml || status=1; \
	exit $$status

pytest: views
	$(BIN)/python -m pytest -q

signoff: views
	signoff run signoff/pa_unit.toml

clean:
	rm -rf build
