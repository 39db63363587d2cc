SHELL := /bin/bash

CONFIG := signoff/khulomb.toml
VVP := build/khulomb_ctrl.vvp
JOBS ?= $(shell nproc)

.PHONY: all rtl test pytest signoff clean

all: rtl
	signoff sim $(CONFIG) count_p40 --corner tt | tee build/count_p40.log
	@grep -o 'count=[0-9]*' build/count_p40.log || { echo "count_p40 gave no count"; exit 1; }

rtl: $(VVP)

# icarus image of the controller for ngspice's d_cosim
$(VVP): rtl/khulomb_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s khulomb_ctrl -o $@ $<

include sizing/tables.mk

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: rtl
	@mkdir -p build
	signoff run -j $(JOBS) $(CONFIG) 2>&1 | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 build/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "signoff ended: $$last"; exit 1 ;; esac

clean:
	rm -rf build
