* cotlatch bias mirror bench
.param vdd=1.8

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

xdut vdd 0 iref preamp dac master slave converter cotlatch_bias

* sense each leg through a zero-volt source into its block's diode
vpreamp preamp preamp_load 0
vdac dac dac_load 0
vmaster master master_load 0
vslave slave slave_load 0
vconverter converter converter_load 0

* preamplifier tail diode M16
xpreamp preamp_load preamp_load 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5

* trim DAC reference, thirteen long diodes
xdac0 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac1 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac2 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac3 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac4 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac5 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac6 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac7 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac8 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac9 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac10 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac11 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16
xdac12 dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=16

* master and slave latch tail diodes M8, converter tail diode XM4
xmaster master_load master_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
xslave slave_load slave_load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5
xconverter converter_load converter_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5

.control
op

* read each leg in uA
let preamp_ua = 1e6*i(vpreamp)
let dac_ua = 1e6*i(vdac)
let master_ua = 1e6*i(vmaster)
let slave_ua = 1e6*i(vslave)
let converter_ua = 1e6*i(vconverter)
print preamp_ua dac_ua master_ua slave_ua converter_ua

* compare each leg with its design current
let error = vector(5)
let error[0] = abs(preamp_ua/25 - 1)
let error[1] = abs(dac_ua/23.125 - 1)
let error[2] = abs(master_ua/25 - 1)
let error[3] = abs(slave_ua/20 - 1)
let error[4] = abs(converter_ua/25 - 1)
let worst_error_pct = 100*vecmax(error)
print worst_error_pct
.endc
.end
