# Calibration logic for ngspice's Icarus co-simulation

RTL_SOURCES := rtl/cotlatch_calibration.sv

# Kit cell models for the clock gate, without timing
KIT_VERILOG_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_VERILOG := $(KIT_VERILOG_DIR)/primitives.v $(KIT_VERILOG_DIR)/sky130_fd_sc_hd.v
KIT_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: rtl
rtl: build/rtl/cotlatch_calibration.vvp

build/rtl/cotlatch_calibration.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 $(KIT_DEFINES) -s cotlatch_calibration_cosim -o $@ $^ $(KIT_VERILOG)
