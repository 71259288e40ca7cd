# HIMPL

HIMPL is a Python library on `klayout.db` for analog and RF layout on IHP SG13G2. It draws the kit's devices from its own code (npn13G2, rppd, cap_cmim, sg13_hv_nmos and sg13_hv_pmos, with ptap and ntap strips), places them common-centroid with dummies, closes guard rings around them and routes differential nets as matched, shielded twins; its matching checker reads a finished layout and reports centroid error, missing dummies, ring gaps and unequal twins. Its first block is a double-balanced Gilbert down-conversion mixer for RF at 9 to 11 GHz with a 10 GHz LO, sized, drawn as an xschem schematic and laid out with HIMPL; signoff judges its layout on the project's own extracted netlist at four corners, where every binding row of its specification is met and the stretch row iip3 is not, and `signoff/pending` lists what is still open; `doc/` holds its design notes.

## Set-up and use

On a fresh machine two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | makes the Python venvs (`.venv`, and `build/kpex-venv` for klayout-pex), builds every layout and netlist into `build/`, the mixer's own extracted netlist among them (`make pex`), and runs `signoff run` on every configuration in `signoff/` |
| `make test` | builds what the tests read, runs `make check-devices`, `make check-lvs`, `make check-antenna`, `make check-matching`, `make check-schematic` and `make check-model` (the Verilog-A model against the own extracted netlist), whose results the tests read, then the tests (`pytest`, spread over every core that the process may use with pytest-xdist) |

`make pex` writes the mixer's own extracted netlist, `build/pex/gilbert.spice`, and its report, `build/pex/gilbert.rpt` (`doc/extraction.rst`); it takes Magic's RC netlist for the report from `signoff extract` with the own netlist left out (`-D own=`), and also writes the same netlist unreduced, `build/pex/gilbert_unreduced.spice`, which a test holds the reduced one to. `make wiring` rewrites `blocks/gilbert/wiring.json`, the layout's wiring that the sizing counts, from that extraction; `make sizing` sizes the mixer again and rewrites `blocks/gilbert/sizes.json` and `sizes.spice`; all three are committed, and a test fails when the committed wiring lies more than 10 % from the built layout's; `make views` renews the committed LEF, `blocks/gilbert/gilbert.lef`, from `build/views/gilbert.lef`, which `make` writes and signoff holds the committed copy equal to; `make fit-model` fits the mixer's Verilog-A model to the op and ifbw benches on the own extracted netlist and rewrites its committed `blocks/gilbert/model/parameters.csv` and `gilbert.spice` (`doc/gilbert_model.rst`); `make matching` rewrites the mixer's matching description, `blocks/gilbert/matching.toml`, from its placement, and is run after a change that moves a matched group; `make mc N=300` runs the lo bench on the mixer's own extracted netlist with 300 mismatch samples a corner and writes `build/mc/lo.rst` and each sample's figures, `build/mc/lo.csv` (`blocks/gilbert/mc.py --schematic` runs it on the schematic). `make signoff`, `make check-schematic` and `make mc` record the commit, local changes and command of each run beside its results (`blocks/gilbert/run_record.py`), and `make datasheet` writes the mixer's datasheet, `doc/gilbert_datasheet.rst` and its figures, from those runs; it runs none of them and stops when an output is missing.

`bash .ci/run` is what CI runs: the install, `make all`, `make test`, `signoff run` on each configuration, the open items, the known misses and the time of each stage.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: the kit's KLayout DRC deck, Magic and netgen LVS, Magic extraction, and our benches on the extracted netlists at every corner. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on `signoff/pending`. |
| KLayout (Python module `klayout`) | drawing; installed into the venv from PyPI |
| Magic, netgen, ngspice | called by `signoff`; ngspice also by `blocks/gilbert/sizing.py` for device facts |
| xschem | netlists the mixer's schematic (`make all`), with the kit's rc file |
| klayout-pex 0.6.12 | the capacitance of the mixer's own extracted netlist (`make pex`); it installs on Python 3.12 only, so `make` gives it a venv of its own made by pyenv's Python 3.12.1 |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, DRC and LVS decks |


## Layout of the repository

| path | contents |
|---|---|
| `himpl/tech.py` | layers, grid and the named layout rules that the generators use |
| `himpl/devices/` | own device code: `npn13g2.py`, `rppd.py`, `cmim.py`, `mos_hv.py`, `taps.py` |
| `himpl/place.py`, `ring.py`, `route.py`, `groups.py` | common-centroid arrays with dummies, ptap and ntap guard rings, via stacks, straps and the shielded twin, and the matched groups built from them |
| `blocks/gilbert/` | the mixer: `layout.py` (draws `build/gds/gilbert.gds`), `sizing.py` (writes `sizes.json` and `sizes.spice` from the wiring of `wiring.py`'s `wiring.json`; `sizes_file.py` reads `sizes.json` for the layout and the schematic), `schematic.py` (writes `gilbert.sch` from the sizes; `gilbert.sym` is its symbol), `gilbert.lef` (the LEF, renewed by `make views`), `benches/` (op, conv, ifbw, lo, iip3), `iip3.py` (the iip3 bench's post: equation 1.14 of the reference thesis on the levels that the bench prints), `lo_reference.py` (the lo bench against its reference of 2.5 ns settling at a 1 ps step, `doc/gilbert_design.rst`), `mc.py` (`make mc N=300`), `check_schematic.py` (`make check-schematic`, the schematic held to the locked limits), `run_record.py` (the commit and command of a run, in its build folder), `datasheet.py` (`make datasheet`), `matching.py` (`make matching`, writes `matching.toml`, the matched groups, dummy sites and twins that `make check-matching` holds the layout to) |
| `blocks/gilbert/model/` | the mixer's Verilog-A model (`gilbert.va`, compiled by `make` to `build/model/gilbert.osdi`), its subcircuit `gilbert.spice` and parameter table `parameters.csv`, both written by `fit.py` (`make fit-model`), and `check.py` (`make check-model`, the model against the own extracted netlist); `doc/gilbert_model.rst` |
| `cells/` | primitive test cells drawn by `generate.py`, demo groups drawn by `groups.py` and `twin.py` with their `*.matching.toml` descriptions; `*.spice` are their schematics, `benches/` their ngspice decks |
| `signoff/` | `primitives.toml` (test cells, own limits), `gilbert.toml` (the mixer, with the locked `gilbert.limits.toml`), `gilbert_model.toml` (the mixer's benches on its Verilog-A model, for `signoff sim`) and `pending`, the list of open items |
| `tests/` | `pytest` tests; `cases/` holds their inputs, `known_misses.toml` the cases that fail and are listed without failing CI |
| `himpl/check/` | own checks: `devices.py` (`make check-devices`, own devices against the kit's PCells through the kit's KLayout LVS deck), `lvs.py` (`make check-lvs`, every test cell and the mixer against its schematic in the kit's KLayout LVS deck) and `antenna.py` (`make check-antenna`, the antenna rules of the kit's KLayout DRC deck, which signoff leaves out, on every test cell and the mixer; any violation or unreadable report fails), sharing the deck runner `deck.py`; `matching.py` (`make check-matching`, the matching checker, on the demo groups and the mixer) |
| `himpl/pex/` | the own extraction (`make pex`): `extract.py` (devices and nets from the kit's KLayout LVS deck, the netlist), `wires.py` (wire and via resistance), `kpex.py` (klayout-pex's capacitance), `caps.py` (the own capacitance model, where klayout-pex is missing), `report.py` and `compare.py` (the report and its comparisons with Magic's netlist and hand values) |
| `himpl/views/` | the hand-over views: `lef.py` writes a block's LEF from its GDS and its schematic's ports, `symbol.py` reads an xschem symbol's pins |
| `himpl/cdl.py` | writes the CDL netlists that the kit's LVS deck compares against, from `cells/*.spice` and the mixer's netlist, with its sizes evaluated from the netlist's `.param` lines |
| `studies/` | short studies outside CI, each with its own Makefile: `vbe_mismatch` (V_BE mismatch hot and cold), `lo_bench` (the lo bench's candidates against its reference), `crossings` (the mixer's benches at corners that cross the locked ones and across the supply's range, and a power-up bench) and `iip3_bench` (the iip3 bench's step and settling against its reference) |
| `doc/` | design review table, CI times, primitives, the mixer's design, layout, extraction and model (`gilbert_model.rst`), and its generated datasheet (`gilbert_datasheet.rst`) |
