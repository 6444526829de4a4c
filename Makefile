# kopath build and test

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
LIBRARY := build/lib/kopath__tt_025C_1v80.lib
MODELS := build/csm/.built
CHECKS := build/checks/.done
STEP := .ci/step
CORES := $(shell nproc)

# Models and Liberty are rebuilt only when one of their inputs is newer
INPUTS := $(wildcard cells/*.spice) cells/cells.toml $(wildcard decks/*.sp) \
          $(shell find kopath -name '*.py') pyproject.toml

.PHONY: run test models checks designs paths paths-all report venv clean

run: models paths-all
	$(BIN)/kopath summary

# Test files go one a worker, so that a module's fixtures are built once
test: models paths
	$(STEP) $(BIN)/python -m pytest -q -n $(CORES) --dist loadfile
	$(STEP) signoff run signoff/kopath.toml

models: $(LIBRARY)

$(MODELS): $(INPUTS) | venv
	$(STEP) $(BIN)/kopath characterize
	touch $@

# The checks come first, because a cell that misses one is left out of the Liberty
checks: $(CHECKS)

$(CHECKS): $(MODELS) $(wildcard tests/cases/waveforms/*)
	$(STEP) $(BIN)/kopath check ramps
	$(STEP) $(BIN)/kopath check stages
	$(STEP) $(BIN)/kopath check playback
	touch $@

$(LIBRARY): $(CHECKS)
	$(STEP) $(BIN)/kopath liberty

# Every design is mapped, placed and timed on every run, since it takes seconds
designs: $(LIBRARY)
	$(STEP) $(BIN)/kopath sta

# The path truth runs the design flow itself: CI's fixed list, or every path OpenSTA reported
paths: $(LIBRARY)
	$(STEP) $(BIN)/kopath paths --list designs/ci_paths.txt

paths-all: $(LIBRARY)
	$(STEP) $(BIN)/kopath paths --all

report: $(CHECKS)
	$(BIN)/kopath report

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(STEP) $(BIN)/pip install --quiet -e '.[test]'
	touch $@

clean:
	rm -rf build
