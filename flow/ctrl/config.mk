# ORFS reads this file from $FLOW_HOME, so every path is absolute and taken from the file's own place.
CTRL_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
CTRL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CTRL_PROJECT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_PROJECT)/flow/ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis maps to the platform's typical library, and repair and reports use both of these.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A block of twenty cells gains nothing from threads, and one keeps the flow's CPU time lowest.
export NUM_CORES = 1

# FLOORPLAN
# A die from CORE_UTILIZATION is too small for the met4 straps of the power grid (PDN-0185).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
