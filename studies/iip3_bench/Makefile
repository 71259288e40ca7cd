# `make -C studies/iip3_bench` runs the study; output goes to build/studies/iip3_bench.

PYTHON ?= python3
CORNERS ?= tt slow fast fast_hot

.PHONY: run
run:
	$(PYTHON) run.py $(CORNERS)
