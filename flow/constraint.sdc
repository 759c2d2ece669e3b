# Calibration logic constraints

current_design cotlatch_calibration

set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs as a small kit buffer does
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]

# Load each output with a kit buf_1 input and its wire
set_load 0.005 [all_outputs]

# Comparator decision
# The comparator output is valid from 0.5 ns before each clk edge. Its next
# sampling edge comes 0.5 ns after the clk edge, and a 200 mV input moves the
# output off its rail 0.26 ns after that at ff_hot, the earliest of every corner.
set_input_delay -clock clk -max 3.5 [get_ports decision]
set_input_delay -clock clk -min 0.7 [get_ports decision]

# Reset, enable and recalibrate from logic on the same clock
set_input_delay -clock clk -max 2.0 [get_ports {rst_n enable recalibrate}]
set_input_delay -clock clk -min 0.2 [get_ports {rst_n enable recalibrate}]

# Trim code, input short and done
# The comparator first samples a new code 2.5 ns after the clk edge. Settle the
# outputs 2.0 ns after the edge, which leaves 0.5 ns for the kit buffer and the
# trim DAC.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
