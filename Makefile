# `make` builds every layout and netlist and signs them off; `make test` runs the tests.

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/gilbert.toml

.PHONY: main all layouts signoff test check-devices clean
.DELETE_ON_ERROR:

main: all signoff

all: layouts

layouts: build/gds/cells.done

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/gds/cells.done: cells/generate.py $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) cells/generate.py --out build/gds
	touch $@

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check-devices: | $(VENV)/installed
	$(PYTHON) -m himpl.check.devices --sizes tests/cases/device_sizes.toml --build build/check-devices

test: all check-devices
	$(PYTHON) -m pytest

clean:
	rm -rf build
