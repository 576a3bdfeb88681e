# Sequencer on sky130hd

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rawtick_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/rawtick_sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/rawtick_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Small die
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# Slow and fast corners
# No view reaches 125 C. At 1.6 V the cold ss view is the slower one (0.3 ns more on the
# longest path than ss_100C_1v60), and 1.60 V lies under DVDD's 1.62 V floor. The cold
# 1.95 V ff view has the shortest hold paths of the ff views within DVDD's 1.98 V ceiling.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
