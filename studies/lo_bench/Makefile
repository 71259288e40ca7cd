# `make -C studies/lo_bench` runs the study; output goes to build/studies/lo_bench.

PYTHON ?= python3
CASES ?= schematic:tt:10 schematic:fast_hot:10 own:tt:10 own:fast_hot:10 magic_rc:fast_hot:10 magic_c:fast_hot:10

.PHONY: run
run:
	$(PYTHON) run.py $(CASES)
