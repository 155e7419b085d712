# ---------------------------------------------------------------------------
# config.mk                ORFS configuration of weyro_ctrl
# ---------------------------------------------------------------------------

FLOW_FOLDER  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = weyro_ctrl
export DESIGN_NICKNAME    = weyro_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/weyro_ctrl.sv \
                            $(PROJECT_ROOT)/rtl/trim_search.sv \
                            $(PROJECT_ROOT)/rtl/spread.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave out the generic abc pass inside synth. The flow's own abc pass maps
# the logic to the library afterwards.
export SYNTH_ARGS = -noabc

# The slow corner is the cold one, which leaves this block less setup and
# removal slack than ss at 100 C. The hold margin counts with the SDC's
# derates applied.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Run
export NUM_CORES = 2
export OR_SEED   = 1
