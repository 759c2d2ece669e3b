* cotlatch macro

.subckt cotlatch vdd vss inp inn clkp clkn iref trim0 trim1 trim2 trim3 trim4 trim5 short_inputs out

* bias lines
xbias vdd vss iref ipreamp idac imaster islave iconverter cotlatch_bias

* comparator core
xcore vdd vss inp inn clkp clkn short_inputs ipreamp imaster islave pre_p pre_n qp qn cotlatch_core

* trim into the preamplifier loads
xdac vdd vss idac trim0 trim1 trim2 trim3 trim4 trim5 short_inputs pre_p pre_n cotlatch_trim_dac

* output
xconverter vdd vss iconverter qp qn out cotlatch_converter

.ends cotlatch
