# Controller on asap7, mapped at the slow corner and timed and repaired at slow and fast
export PLATFORM = asap7
export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller

# the flow bench copies this folder, with the RTL under rtl/, into its run folder
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_CONFIG_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# hold repair aims 20 ps above zero (the platform's times are in ps)
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
