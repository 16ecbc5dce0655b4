CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = kutal_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(CONFIG_DIR)/../rtl/kutal_ctrl.sv
export SDC_FILE           = $(CONFIG_DIR)/kutal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# a core narrower than about 54 um stops the stock power grid
export CORE_UTILIZATION = 20

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
