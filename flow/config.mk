# ophwin logic on sky130hd, for the stock OpenROAD flow
export DESIGN_NAME     = ophwin_logic
export DESIGN_NICKNAME = ophwin_logic
export PLATFORM        = sky130hd

OPHWIN_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(OPHWIN_ROOT)/rtl/ophwin_logic.sv \
                       $(OPHWIN_ROOT)/rtl/ophwin_sequencer.sv \
                       $(OPHWIN_ROOT)/rtl/ophwin_counters.sv
export SDC_FILE = $(OPHWIN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# Slow and fast Liberty bracket the logic rail (1.71 to 1.89 V) and 0 to 70 C.
SKY130HD_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
