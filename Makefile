# silinktestchip: `make` builds and verifies every cell, `make test` runs the test suite.
# Both need PDK_ROOT (holding ihp-sg13g2), magic, klayout, ngspice, iverilog and vvp on PATH, and
# openroad for the tall library's TDC block.
# Python: the system python3 when it has klayout and numpy, else a local venv made here.

SYS_PY := python3
PY := $(shell $(SYS_PY) -c 'import klayout.db, numpy' >/dev/null 2>&1 && echo $(SYS_PY) || echo .venv/bin/python)
JOBS ?= $(shell nproc)

.PHONY: all build test env clean

all: build

build: env
	$(PY) -m silink build --jobs $(JOBS)

test: env
	$(PY) -m tests.run

env: $(if $(filter .venv/bin/python,$(PY)),.venv/bin/python)
	@$(PY) -m silink env

.venv/bin/python:
	$(SYS_PY) -m venv .venv
	.venv/bin/python -m pip install --quiet klayout numpy

clean:
	rm -rf build
