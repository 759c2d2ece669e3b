# Calibration logic on sky130hd

export DESIGN_NAME = cotlatch_calibration
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/cotlatch_calibration.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for depth at the slow corner
# The kit's half and full adders put the trim step behind a ripple through the
# vote count. The speed script leaves enable and recalibrate, which arrive
# 2.0 ns into the cycle, deeper in the next-state logic than the area script.
export ADDER_MAP_FILE :=
export ABC_AREA       = 1

# Build the registers that reset to one from reset flops and inverters
# The kit's set flops take 1.2 to 1.5 ns from clock to output at the slow
# corner, against 0.9 ns for a reset flop, which the 2.0 ns output budget
# can't spare behind the gate.
SET_FLOPS = dfstp_1 dfstp_2 dfstp_4 dfsbp_1 dfsbp_2 dfbbp_1 dfbbn_1 dfbbn_2
export DONT_USE_CELLS = $(foreach flop,$(SET_FLOPS),sky130_fd_sc_hd__$(flop))

# Time and repair at the slow and fast corners together
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# Buffer the input ports only
# The placer already buffers each output register's fanout, and a port buffer
# behind that one put two stages on the output paths.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
export PRE_CTS_TCL = $(DESIGN_DIR)/clock_tree.tcl
