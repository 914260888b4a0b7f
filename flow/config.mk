# ORFS configuration of gr_seq on sky130hd (make -C $FLOW_HOME DESIGN_CONFIG=...)

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gr_seq
export DESIGN_NICKNAME = gr_seq
export PLATFORM = sky130hd

# Sources
# The behavioural latch and AND of rtl/gr_clkgate.sv would become a latch and
# a gate here, so the flow reads a gr_clkgate made of the kit's dlclkp instead.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gr_seq.sv $(FLOW_DIR)/gr_clkgate_hd.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
# ss 100 C 1.60 V and ff -40 C 1.95 V are the kit's files nearest the macro's
# 1.62 to 1.98 V and -40 to 85 C. The slow one lies just outside the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# ORFS reads ABC's target from the text of the SDC, where the period is a
# variable, so it is given here in picoseconds.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Floorplan and placement
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# Timing repair
# Hold is repaired with 0.2 ns to spare at both corners, because the flow
# repairs on estimated wires and the figures are read on extracted ones.
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100
