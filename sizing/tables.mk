# sizing tables; included from the top Makefile, or run alone with make -f sizing/tables.mk tables
PYTHON ?= python3
SIZING_SCRATCH ?= build/sizing
export SIZING_SCRATCH

.PHONY: tables
tables:
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay
	$(PYTHON) -m sizing.mismatch
