FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = ctrl
export DESIGN_NICKNAME  = ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/dcc.sv) $(abspath $(FLOW_DIR)/../rtl/ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# abc aims at the half REF period that the two ref_clk edges leave, not at the cnt clock
export ABC_CLOCK_PERIOD_IN_PS = 2000

# slow corner for synthesis, both corners for repair and reports
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 20
