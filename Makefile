# `make run` sets up and runs everything built so far; `make test` passes the tests.
# .venv holds only the packages that Cerise imports (pyproject.toml's dependencies and test
# extras); Cerise itself runs from this folder, so no build tool is fetched to install it.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CERISE := $(BIN)/python -m cerise.cli
# Each stage prints its time, so that the budget can be read from every CI log.
STAGE := scripts/stage
DEPS = $(shell $(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(repr(d) for d in p['dependencies'] + p['optional-dependencies']['test']))")

.PHONY: run test setup characterise reduce pytest signoff histograms pending

$(VENV)/ready: pyproject.toml
	$(STAGE) setup-venv $(PYTHON) -m venv $(VENV)
	$(STAGE) setup $(BIN)/python -m pip install -q $(DEPS)
	touch $@

setup: $(VENV)/ready

characterise: setup
	$(STAGE) characterise $(CERISE) characterise

reduce: characterise
	$(STAGE) reduce $(CERISE) reduce

run: reduce

pytest: reduce
	$(STAGE) pytest $(BIN)/python -m pytest -q tests

# signoff prints its verdict on the last line; only SIGNOFF PASS is signed off.
# SIGNOFF OPEN is accepted while every open item stands on signoff/pending.
signoff: reduce
	mkdir -p build
	$(STAGE) signoff bash -o pipefail -c 'signoff run signoff/cerise.toml | tee build/signoff.txt'
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Histograms of the playback proof and of signoff's arcs, from the runs of `signoff`.
histograms: signoff
	$(STAGE) histograms $(CERISE) histograms

pending: setup
	$(STAGE) pending $(CERISE) pending

test: pytest signoff histograms pending
