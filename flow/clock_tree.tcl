# Clock tree behind the search clock gate

# Find the kit clock gate
set gates {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    lappend gates $inst
  }
}
if { [llength $gates] != 1 } {
  error "expected one kit clock gate, found [llength $gates]"
}
set gate_output [[lindex $gates 0] findITerm GCLK]

# Drive the gated registers from one buffer behind the gate
# The stock tree put two buffer levels behind the gate and delay buffers on
# the free-running branch, 1.3 ns of latency at the slow corner that the 2.0 ns
# output budget can't spare, and kept nine buffers switching while the code
# is held. The tree is therefore built here, and the tree builder skips the clock.
insert_buffer -net [[$gate_output getNet] getName] -buffer_cell sky130_fd_sc_hd__clkbuf_16 \
  -buffer_name search_clk_buffer
set_cts_config -skip_nets [[[[ord::get_db_block] findBTerm clk] getNet] getName]
