RTL_DIR := build/rtl

.PHONY: rtl
rtl: $(RTL_DIR)/kutal_ctrl.vvp

# Icarus takes a timescale only from a command file, and without one the block never advances
# under d_cosim, so the command file is written here.
$(RTL_DIR)/kutal_ctrl.vvp: rtl/kutal_ctrl.sv
	mkdir -p $(RTL_DIR)
	echo '+timescale+1ns/1ps' > $(RTL_DIR)/kutal_ctrl.f
	iverilog -g2012 -Wall -s kutal_ctrl -f $(RTL_DIR)/kutal_ctrl.f -o $@ rtl/kutal_ctrl.sv
