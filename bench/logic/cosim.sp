* Calibration logic in co-simulation

* Thresholds and levels follow the parameter vdd, which the including deck
* must define with .param to match its supply. Every bridge is referred to
* vss, and each delay is set here because the bridges default to 1 ns.
.subckt cotlatch_logic vdd vss clk rst_n enable recalibrate out trim0 trim1 trim2 trim3 trim4 trim5 short_inputs done

* Digitize clock, reset, enable, recalibrate and comparator output
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(recalibrate vss) %vd(out vss)]
+ [clk_d rst_n_d enable_d recalibrate_d decision_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* Run the compiled RTL in Icarus
* The flat port view lists inputs first, then outputs, one bit per port.
acalibration [clk_d rst_n_d enable_d recalibrate_d decision_d]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d short_inputs_d done_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=5p
+ sim_args=["$ROOT/build/rtl/cotlatch_calibration.vvp"]

* Drive trim and short through kit buffers
abridge_out [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d short_inputs_d]
+ [%vd(trim0_a vss) %vd(trim1_a vss) %vd(trim2_a vss) %vd(trim3_a vss)
+ %vd(trim4_a vss) %vd(trim5_a vss) %vd(short_inputs_a vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

xbuffer_trim0 trim0_a vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuffer_trim1 trim1_a vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer_trim2 trim2_a vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuffer_trim3 trim3_a vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuffer_trim4 trim4_a vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuffer_trim5 trim5_a vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
xbuffer_short short_inputs_a vss vss vdd vdd short_inputs sky130_fd_sc_hd__buf_1

* Copy done without a buffer
abridge_done [done_d] [%vd(done vss)] logic_out

.ends cotlatch_logic
