# `make -C studies/vbe_mismatch` runs the study; output goes to build/studies/vbe_mismatch.

PYTHON ?= python3

.PHONY: run
run:
	$(PYTHON) run.py
