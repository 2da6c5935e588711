# silinktestchip: `make` builds and verifies every cell, `make test` runs the test suite.
# Both need PDK_ROOT (holding ihp-sg13g2), magic, klayout, ngspice, iverilog and vvp on PATH, and
# openroad for the tall library's TDC block.
# Python (the project's, which also runs the kit's run_drc.py / run_lvs.py): the project's .venv when
# it exists, else the system python3 when it has klayout and numpy, else a .venv made here from the
# pinned requirements.txt.

SYS_PY := python3
VENV_PY := .venv/bin/python
PY := $(shell if [ -x $(VENV_PY) ]; then echo $(VENV_PY); \
	elif $(SYS_PY) -c 'import klayout.db, numpy' >/dev/null 2>&1; then echo $(SYS_PY); \
	else echo $(VENV_PY); fi)
JOBS ?= $(shell nproc)

.PHONY: all build test release env venv clean

all: build

build: env
	$(PY) -m silink build --jobs $(JOBS)

test: env
	$(PY) -m tests.run

# cuts a release of HEAD only when its reports/unmet.csv is empty and equal to the list a full build of a
# clean export of HEAD regenerates (it names the rows, or what differs, and refuses otherwise)
release: env
	$(PY) -m silink release --jobs $(JOBS)

env: $(if $(filter $(VENV_PY),$(PY)),$(VENV_PY))
	@$(PY) -m silink env

venv: $(VENV_PY)

$(VENV_PY): requirements.txt
	$(SYS_PY) -m venv .venv
	$(VENV_PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $(VENV_PY)

clean:
	rm -rf build
