# `make -C studies/crossings` runs the study on the own extracted netlist, which `make all` builds first; output goes to
# build/studies/crossings. Each run takes one core of those that the process may use (taskset -c 3,4,5 make ...).

PYTHON ?= python3

.PHONY: run table
run:
	$(PYTHON) run.py

# the tables again from the runs already made
table:
	$(PYTHON) run.py --read
