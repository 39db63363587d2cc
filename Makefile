SHELL := /bin/bash

CONFIG := signoff/khulomb.toml
VVP := build/khulomb_ctrl.vvp
JOBS ?= $(shell nproc)

.PHONY: all rtl layout test pytest signoff crossings clean

all: rtl layout
	signoff sim $(CONFIG) count_p40 --corner tt | tee build/count_p40.log
	@grep -o 'count=[0-9]*' build/count_p40.log || { echo "count_p40 gave no count"; exit 1; }

rtl: $(VVP)

# icarus image of the controller for ngspice's d_cosim
$(VVP): rtl/khulomb_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s khulomb_ctrl -o $@ $<

include sizing/tables.mk

# the drawn ota: kit pcells made by klayout, placed and wired by gdstk
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.py layout/pcell.py
	build/venv/bin/python layout/ota.py $@

# the datasheet's picture of the layout, generated and committed
doc/ota_layout.png: build/layout/ota.gds layout/render.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=$< -rd out=$@

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, each judged by its own last line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(JOBS) $$config 2>&1 | tee build/signoff_$$name.log; code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff_$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
	    *) echo "signoff $$name ended: $$last"; status=1 ;; esac; \
	done; exit $$status

# crossings outside CI: each block's shortest bench, ota_ac and count_p135, one run folder a corner;
# make -j 2 crossings runs two corners at once
CROSSINGS := ss_cold_typical ff_hot_low sf_hot fs_cold tt_wcs tt_bcs ss_bcs ff_wcs
CROSSING_BENCHES := bias_start ota_ac cmfb_ac frontend_null dac_ron comparator_tran retime_tran clkbuf_tran count_p135
CROSSINGS_OUT ?= build/crossings

crossings: rtl layout
	@mkdir -p $(CROSSINGS_OUT); rm -f $(CROSSINGS_OUT)/exits
	@git rev-parse HEAD > $(CROSSINGS_OUT)/commit; git status --porcelain > $(CROSSINGS_OUT)/changes
	@$(MAKE) --no-print-directory $(addprefix crossing-,$(CROSSINGS))
	python3 -m crossings.render $(CROSSINGS_OUT) $(CROSSING_BENCHES) > $(CROSSINGS_OUT)/crossings.md
	cp $(CROSSINGS_OUT)/crossings.md doc/crossings.md

# a corner whose run fails is recorded in exits and rendered as a miss, so the others still run
crossing-%:
	@signoff sim -j 1 crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --out $(CROSSINGS_OUT)/$* \
	  > $(CROSSINGS_OUT)/$*.log 2>&1; echo "$*: exit $$?" | tee -a $(CROSSINGS_OUT)/exits

clean:
	rm -rf build
