# `make` builds every layout and netlist and signs them off; `make test` runs the tests.

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KPEX_VENV := build/kpex-venv
CONFIGS := signoff/primitives.toml signoff/gilbert.toml

.PHONY: main all layouts netlists pex views signoff test check-devices check-lvs check-antenna check-matching check-schematic check-model wiring sizing matching mc datasheet fit-model clean
.DELETE_ON_ERROR:

main: all signoff

all: layouts netlists pex build/views/gilbert.lef build/model/gilbert.osdi

layouts: build/gds/cells.done build/gds/groups.done build/gds/twin.done build/gds/gilbert.gds

netlists: build/cdl/netlists.done

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# klayout-pex in a venv of its own, as it installs on Python 3.12 only; pyenv's shim wants the version named.
$(KPEX_VENV)/installed:
	rm -rf $(KPEX_VENV)
	PYENV_VERSION=3.12.1 python3.12 -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==0.6.12
	touch $@

build/gds/cells.done: cells/generate.py $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) cells/generate.py --out build/gds
	touch $@

# Demo groups of placement, ring and twin; each generator prints the time it takes.
build/gds/groups.done: cells/groups.py $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) cells/groups.py --out build/gds
	touch $@

build/gds/twin.done: cells/twin.py $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) cells/twin.py --out build/gds
	touch $@

# The mixer's layout, from sizes.json
build/gds/gilbert.gds: blocks/gilbert/layout.py blocks/gilbert/sizes_file.py blocks/gilbert/sizes.json $(wildcard himpl/*.py himpl/devices/*.py) | $(VENV)/installed
	$(PYTHON) blocks/gilbert/layout.py --sizes blocks/gilbert/sizes.json --out $@

# CDL netlists of the test cells and the mixer for the kit's KLayout LVS deck
build/cdl/netlists.done: $(wildcard cells/*.spice) build/gilbert/gilbert.spice himpl/cdl.py himpl/tech.py | $(VENV)/installed
	rm -rf build/cdl
	$(PYTHON) -m himpl.cdl --out build/cdl $(wildcard cells/*.spice) build/gilbert/gilbert.spice
	touch $@

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

netlists: build/gilbert/gilbert.spice

# Magic's RC netlist of the mixer, which the extraction report compares with: signoff extracts the layout with Magic
# when the configuration's own netlist is left out.
build/extracted/gilbert.spice: build/gds/gilbert.gds build/gilbert/gilbert.spice signoff/gilbert.toml
	signoff extract signoff/gilbert.toml -D own= gilbert

# The mixer's own extracted netlist, build/pex/gilbert.spice, and its report, build/pex/gilbert.rpt; from the same
# extraction, build/pex/gilbert_unreduced.spice keeps every wire resistor, which tests/test_pex_reduction.py holds
# the reduced netlist to.
pex: build/pex/gilbert.rpt

build/pex/gilbert.rpt build/pex/gilbert.spice build/pex/gilbert_unreduced.spice &: \
  build/gds/gilbert.gds build/gilbert/gilbert.spice build/extracted/gilbert.spice \
  $(wildcard himpl/pex/*.py himpl/check/*.py) $(KPEX_VENV)/installed | $(VENV)/installed
	$(PYTHON) -m himpl.pex.extract --gds build/gds/gilbert.gds --schematic build/gilbert/gilbert.spice \
	  --out build/pex/gilbert.spice --unreduced build/pex/gilbert_unreduced.spice \
	  --build build/pex/run --kpex $(KPEX_VENV)/bin/kpex \
	  --magic build/extracted/gilbert.spice --report build/pex/gilbert.rpt

# The mixer's LEF, from its GDS and its schematic's ports. Only `make views` renews the committed copy, which
# signoff's [[rebuilt]] entry holds equal to this one.
build/views/gilbert.lef: build/gds/gilbert.gds build/gilbert/gilbert.spice $(wildcard himpl/views/*.py) | $(VENV)/installed
	$(PYTHON) -m himpl.views.lef --gds build/gds/gilbert.gds --schematic build/gilbert/gilbert.spice --cell gilbert --out $@

views: build/views/gilbert.lef
	cp build/views/gilbert.lef blocks/gilbert/gilbert.lef

# The mixer's Verilog-A model, compiled for ngspice; `make fit-model` fits its parameters at each corner to the op and
# ifbw benches on the own extracted netlist and rewrites the committed blocks/gilbert/model/parameters.csv and gilbert.spice.
build/model/gilbert.osdi: blocks/gilbert/model/gilbert.va
	mkdir -p build/model
	openvaf $< -o $@

fit-model: pex | $(VENV)/installed
	$(PYTHON) blocks/gilbert/model/fit.py

# The mixer's schematic is generated from the unit counts in sizes.json.
blocks/gilbert/gilbert.sch: blocks/gilbert/schematic.py blocks/gilbert/sizes.json | $(VENV)/installed
	rm -rf build/gilbert/gilbert.spice build/gilbert/xschem
	$(PYTHON) blocks/gilbert/schematic.py schematic --sizes blocks/gilbert/sizes.json --out $@

# The mixer's netlist: the .param lines of sizes.spice, then xschem's netlist of the schematic as a subcircuit.
# xschem fails on an undriven net but not on a missing symbol, which schematic.py catches.
build/gilbert/gilbert.spice: blocks/gilbert/gilbert.sch blocks/gilbert/sizes.spice blocks/gilbert/schematic.py | $(VENV)/installed
	rm -rf build/gilbert/gilbert.spice build/gilbert/xschem
	mkdir -p build/gilbert/xschem "$$HOME/.xschem"
	test -f $(XSCHEMRC) || { echo "no xschem rc file $(XSCHEMRC); set PDK_ROOT"; exit 1; }
	PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	  -o build/gilbert/xschem -N gilbert.spice $< >build/gilbert/xschem.log 2>&1 \
	  || { cat build/gilbert/xschem.log; rm -rf build/gilbert/xschem; echo "xschem could not netlist $<"; exit 1; }
	$(PYTHON) blocks/gilbert/schematic.py netlist --parameters blocks/gilbert/sizes.spice \
	  --subcircuit build/gilbert/xschem/gilbert.spice --out $@ || { rm -rf build/gilbert/xschem; exit 1; }

# The layout's wiring for the sizing, from the own extraction; its output wiring.json is committed.
wiring: pex
	$(PYTHON) blocks/gilbert/wiring.py

# Sizes the mixer; its outputs sizes.json and sizes.spice are committed.
sizing: | $(VENV)/installed
	$(PYTHON) blocks/gilbert/sizing.py

# More mismatch samples of the lo bench on the mixer's own extracted netlist: make mc N=300
N ?= 300
mc: all
	$(PYTHON) blocks/gilbert/mc.py --samples $(N)

# Each run's commit and command are recorded beside its folder, in build/signoff/NAME.run.json, for the datasheet.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  $(PYTHON) blocks/gilbert/run_record.py build/signoff/$$(basename $$config .toml).run.json -- \
	    signoff run $$config || status=1; \
	done; exit $$status

check-devices: | $(VENV)/installed
	$(PYTHON) -m himpl.check.devices --sizes tests/cases/device_sizes.toml --build build/check-devices

# The test cells, the demo groups and the mixer against their schematics in the kit's KLayout LVS deck.
check-lvs: layouts netlists
	$(PYTHON) -m himpl.check.lvs --config signoff/primitives.toml --netlists build/cdl --build build/check-lvs \
	  --cell gilbert build/gds/gilbert.gds build/gilbert/gilbert.spice

# The antenna rules alone of the kit's KLayout DRC deck, which signoff leaves out, on the test cells, the demo groups
# and the mixer; each run is kept in build/check-antenna/CELL.
check-antenna: layouts
	$(PYTHON) -m himpl.check.antenna --config signoff/primitives.toml --build build/check-antenna \
	  --cell gilbert build/gds/gilbert.gds

# The demo groups and the twin against their matching descriptions (cells/*.matching.toml), and the mixer
# against blocks/gilbert/matching.toml; each report is kept in build/check-matching/CELL/report.txt.
MATCHED := group_quad group_rppd_pair group_mirror twin_demo
check-matching: layouts netlists
	@status=0; for cell in $(MATCHED); do \
	  $(PYTHON) -m himpl.check.matching build/gds/$$cell.gds cells/$$cell.matching.toml || status=1; \
	done; \
	$(PYTHON) -m himpl.check.matching build/gds/gilbert.gds blocks/gilbert/matching.toml || status=1; \
	exit $$status

# Writes the mixer's matching description from its placement; blocks/gilbert/matching.toml is committed.
matching: | $(VENV)/installed
	$(PYTHON) blocks/gilbert/matching.py

# The mixer's schematic held to the locked limits: every bench at every corner, with the rows' samples. The runs
# are kept in build/check-schematic, where the tests read them.
check-schematic: netlists
	$(PYTHON) blocks/gilbert/check_schematic.py

# The mixer's Verilog-A model held to its own extracted netlist in the conv and lo benches at every corner. The runs
# and the report, build/check-model/report.txt, are kept in build/check-model, where the tests read them.
check-model: all
	$(PYTHON) blocks/gilbert/model/check.py

# The mixer's datasheet, doc/gilbert_datasheet.rst and its figures, from the runs that `make signoff` (or
# blocks/gilbert/run_record.py around `signoff run signoff/gilbert.toml`), `make check-schematic` and `make mc` left in
# build/; it runs none of them and stops when their outputs are missing.
datasheet: | $(VENV)/installed
	$(PYTHON) blocks/gilbert/datasheet.py

# pytest on every core that the process may use; nproc honours taskset, where -n auto need not.
test: all check-devices check-lvs check-antenna check-matching check-schematic check-model
	$(PYTHON) -m pytest -n $$(nproc)

clean:
	rm -rf build
