SHELL := /bin/bash

CONFIG := signoff/khulomb.toml
VVP := build/khulomb_ctrl.vvp
JOBS ?= $(shell nproc)

# pinned python packages in build/venv, made from requirements.txt before any target that runs python;
# its python3 comes first on PATH, so the benches' post scripts and the model run in it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/requirements.txt
BASE_PYTHON := $(or $(shell command -v python3),python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl layout test pytest signoff crossings clean logic_tb logic_reset flow venv powerup

all: rtl layout $(VENV_STAMP)
	signoff sim $(CONFIG) count_p40 --corner tt | tee build/count_p40.log
	@grep -o 'count=[0-9]*' build/count_p40.log || { echo "count_p40 gave no count"; exit 1; }

rtl: $(VVP)

venv: $(VENV_STAMP)

# one make builds a file target once, so make -j runs pip once; the copy of requirements.txt marks it done
$(VENV_STAMP): requirements.txt
	@mkdir -p build
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	cp requirements.txt $@

# icarus image of the controller for ngspice's d_cosim
$(VVP): rtl/khulomb_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -s khulomb_ctrl -o $@ $<

# controller bench against its reference model, and the reset test; images go to the run folder
LOGIC_OUT ?= $(or $(SIGNOFF_DIR),build/logic)

logic_tb:
	@mkdir -p $(LOGIC_OUT)
	@iverilog -g2012 -s khulomb_ctrl_tb -o $(LOGIC_OUT)/logic_tb.vvp tests/logic/khulomb_ctrl_tb.sv tests/logic/khulomb_ctrl_model.sv rtl/khulomb_ctrl.sv
	@vvp -n $(LOGIC_OUT)/logic_tb.vvp

logic_reset:
	@mkdir -p $(LOGIC_OUT)
	@iverilog -g2012 -s khulomb_ctrl_reset_tb -o $(LOGIC_OUT)/logic_reset.vvp tests/logic/khulomb_ctrl_reset_tb.sv rtl/khulomb_ctrl.sv
	@vvp -n $(LOGIC_OUT)/logic_reset.vvp

# the stock openroad flow on the controller, in build/flow
flow:
	flow/run.sh

include sizing/tables.mk
tables: $(VENV_STAMP)

# the drawn leaves: kit pcells made by klayout, placed and wired by gdstk, one script a leaf
LEAVES := ota frontend bias comparator retime dac clkbuf
layout: $(LEAVES:%=build/layout/%.gds)
# one leaf at a time, even under -j: the scripts share the pcell cache in build/layout/pcells
.NOTPARALLEL: layout

# the kit's pcell library writes and then deletes a fixed file in the temporary folder, so two trees
# drawing at once (a planted fault's copy, another checkout) would race: each tree draws in its own
build/layout/%.gds: layout/%.py layout/pcell.py | $(VENV_STAMP)
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON) layout/$*.py $@

# the datasheet's pictures of the layouts, generated and committed
doc/%_layout.png: build/layout/%.gds layout/render.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py -rd gds=$< -rd out=$@

test: pytest signoff

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each judged by its own last line
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the whole-circuit configuration takes every job; the leaves' short ones run one after another beside
# it on one job, so that their minutes fall inside its run. Each is judged by its own last line
WHOLE := signoff/khulomb.toml
LEAF_CONFIGS := $(filter-out $(WHOLE),$(CONFIGS))

signoff: rtl layout $(VENV_STAMP)
	@mkdir -p build
	@judge() { last=$$(tail -n 1 build/signoff_$$1.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$2 -eq 0 ] ;; \
	    *) echo "signoff $$1 ended: $$last"; return 1 ;; esac; }; \
	( status=0; for config in $(LEAF_CONFIGS); do name=$$(basename $$config .toml); \
	    signoff run -j 1 $$config > build/signoff_$$name.log 2>&1; code=$$?; \
	    judge $$name $$code || status=1; done; exit $$status ) & leaves=$$!; \
	status=0; signoff run -j $(JOBS) $(WHOLE) 2>&1 | tee build/signoff_khulomb.log; code=$${PIPESTATUS[0]}; \
	judge khulomb $$code || status=1; \
	wait $$leaves || status=1; \
	for config in $(LEAF_CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

# crossings outside CI: each block's shortest bench, ota_ac and count_p135, one run folder a corner;
# make -j 2 crossings runs two corners at once
CROSSINGS := ss_cold_typical ff_hot_low sf_hot fs_cold tt_wcs tt_bcs ss_bcs ff_wcs
CROSSING_BENCHES := bias_start ota_ac cmfb_ac frontend_null dac_ron comparator_tran retime_tran clkbuf_tran count_p135
CROSSINGS_OUT ?= build/crossings

crossings: rtl layout $(VENV_STAMP)
	@mkdir -p $(CROSSINGS_OUT); rm -f $(CROSSINGS_OUT)/exits
	@git rev-parse HEAD > $(CROSSINGS_OUT)/commit; git status --porcelain > $(CROSSINGS_OUT)/changes
	@$(MAKE) --no-print-directory $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) -m crossings.render $(CROSSINGS_OUT) $(CROSSING_BENCHES) > $(CROSSINGS_OUT)/crossings.md
	cp $(CROSSINGS_OUT)/crossings.md doc/crossings.md

# a corner whose run fails is recorded in exits and rendered as a miss, so the others still run
crossing-%:
	@signoff sim -j 1 crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --out $(CROSSINGS_OUT)/$* \
	  > $(CROSSINGS_OUT)/$*.log 2>&1; echo "$*: exit $$?" | tee -a $(CROSSINGS_OUT)/exits

# power-up runs outside CI: count_powerup at every corner and count_powerup_edge's four samples at tt,
# 600 and 1700 clocks of the whole modulator; the table, met or missed, goes to doc/powerup.md
POWERUP_OUT ?= build/powerup
.PHONY: powerup

powerup: rtl layout $(VENV_STAMP)
	@rm -rf $(POWERUP_OUT); mkdir -p $(POWERUP_OUT)
	@git rev-parse --short HEAD > $(POWERUP_OUT)/commit; git status --porcelain > $(POWERUP_OUT)/changes
	@start=$$(date +%s); signoff sim -j $(JOBS) powerup/powerup.toml count_powerup count_powerup_edge \
	  --out $(POWERUP_OUT)/run > $(POWERUP_OUT)/sim.log 2>&1; code=$$?; \
	  echo "exit $$code after $$(( ($$(date +%s) - start) / 60 )) minutes on $(JOBS) jobs" > $(POWERUP_OUT)/exit
	@test -f $(POWERUP_OUT)/run/spec/table.md || { cat $(POWERUP_OUT)/sim.log; echo "powerup: no table"; exit 1; }
	$(PYTHON) -m powerup.render $(POWERUP_OUT) > $(POWERUP_OUT)/powerup.md
	cp $(POWERUP_OUT)/powerup.md doc/powerup.md
	@cat doc/powerup.md

# the loop model at tt: block simulations once, then the model's figures from their parameter file
MODEL_TT := build/model/tt
.PHONY: model-tt

model-tt: layout $(VENV_STAMP)
	@test -f $(MODEL_TT)/spec/model/tt/parameters.txt || signoff sim -j 2 $(CONFIG) model --corner tt --out $(MODEL_TT)
	$(PYTHON) -m model.figures $(MODEL_TT)/spec/model/tt/parameters.txt $(MODEL_TT)/figures

# the datasheet and its curves, from the last signoff run of each configuration (make test leaves them)
.PHONY: datasheet

datasheet: $(VENV_STAMP)
	$(PYTHON) -m datasheet --run build/signoff/khulomb --ota-run build/signoff/ota --out doc/datasheet.md

clean:
	rm -rf build
