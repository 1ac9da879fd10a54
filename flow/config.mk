# rx_logic on ASAP7 through the kit's stock OpenROAD flow ($FLOW_HOME).
# flow/run calls the flow's Makefile with this file as DESIGN_CONFIG.
export PLATFORM    = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# SystemVerilog through the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*_pkg.sv)) \
                       $(filter-out %_pkg.sv,$(sort $(wildcard $(FLOW_DIR)../rtl/*.sv)))
export SDC_FILE      = $(FLOW_DIR)rx_logic.sdc

# Synthesis maps onto the slow (WC) library; the flow then times and repairs at both
# library corners: slow is SS at 0.63 V and 100 C, fast is FF at 0.77 V and 0 C
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan: about 1,500 um2 of cells after synthesis, in a core of 40% utilisation
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# repair targets above zero slack
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

