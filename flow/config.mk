export DESIGN_NAME = khulomb_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KHULOMB_ROOT)/rtl/khulomb_ctrl.sv
export SDC_FILE = $(KHULOMB_ROOT)/flow/khulomb_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners; the sdc carries the 5% derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 240 240
export CORE_AREA = 20 20 220 220
export PLACE_DENSITY = 0.5

# liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
