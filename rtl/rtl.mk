# Calibration logic for ngspice's Icarus co-simulation

RTL_SOURCES := rtl/cotlatch_calibration.sv

.PHONY: rtl
rtl: build/rtl/cotlatch_calibration.vvp

build/rtl/cotlatch_calibration.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s cotlatch_calibration_cosim -o $@ $^
