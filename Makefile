# `make` builds every layout and netlist and signs them off; `make test` runs the tests.

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/gilbert.toml

.PHONY: main all layouts netlists signoff test check-devices check-lvs clean
.DELETE_ON_ERROR:

main: all signoff

all: layouts netlists

layouts: build/gds/cells.done

netlists: build/cdl/cells.done

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

build/gds/cells.done: cells/generate.py $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) cells/generate.py --out build/gds
	touch $@

# CDL netlists of the test cells for the kit's KLayout LVS deck
build/cdl/cells.done: $(wildcard cells/*.spice) himpl/cdl.py himpl/tech.py | $(VENV)/installed
	rm -rf build/cdl
	$(PYTHON) -m himpl.cdl --out build/cdl $(wildcard cells/*.spice)
	touch $@

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

check-devices: | $(VENV)/installed
	$(PYTHON) -m himpl.check.devices --sizes tests/cases/device_sizes.toml --build build/check-devices

check-lvs: layouts netlists
	$(PYTHON) -m himpl.check.lvs --config signoff/primitives.toml --netlists build/cdl --build build/check-lvs

test: all check-devices check-lvs
	$(PYTHON) -m pytest

clean:
	rm -rf build
