# Cerise: `make run` sets up and runs everything built so far; `make test` passes the tests.
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

.PHONY: run test setup characterise pytest signoff pending

$(BIN)/cerise: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install -q -e '.[test]'
	touch $@

setup: $(BIN)/cerise

characterise: setup
	$(BIN)/cerise all

run: characterise

pytest: setup
	$(BIN)/python -m pytest -q tests

# signoff prints its verdict on the last line; only SIGNOFF PASS is signed off.
# SIGNOFF OPEN is accepted while every open item stands on signoff/pending.
signoff: characterise
	mkdir -p build
	signoff run signoff/cerise.toml | tee build/signoff.txt
	tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending: setup
	$(BIN)/cerise pending

test: characterise pytest signoff pending
