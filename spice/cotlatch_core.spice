* cotlatch core
* The master tracks while clkp is low and regenerates on its rising edge. The slave is
* transparent while clkp is high and holds while the master tracks the next sample.

.subckt cotlatch_core vdd vss inp inn clkp clkn short_inputs ipreamp imaster islave pre_p pre_n qp qn

* preamplifier
xpreamp vdd vss ipreamp inp inn short_inputs pre_p pre_n cotlatch_preamp

* master, then slave on the opposite clock phase
xmaster vdd vss imaster pre_p pre_n clkn clkp master_p master_n cotlatch_latch
xslave vdd vss islave master_p master_n clkp clkn qp qn cotlatch_latch

.ends cotlatch_core
