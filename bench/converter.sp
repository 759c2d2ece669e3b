* cotlatch converter delay bench
.param vdd=1.8 swing=0.4 edge=1n back=4n

* feed the supply and the bias line
vdd vdd 0 {vdd}
ibias vdd ibias 25u

* drive the slave's CML swing, vdd to vdd - 0.4 V a side, 40 ps 10-90 % edges
* The inputs step up at edge and back at back, so out rises and then falls.
vinp inp_source 0 pwl(0 {vdd-swing} {edge-25p} {vdd-swing} {edge+25p} {vdd} {back-25p} {vdd} {back+25p} {vdd-swing})
vinn inn_source 0 pwl(0 {vdd} {edge-25p} {vdd} {edge+25p} {vdd-swing} {back-25p} {vdd-swing} {back+25p} {vdd})

* source the swing through the slave's 800 ohm kit loads
xsourcep inp_source inp 0 sky130_fd_pr__res_high_po W=1.41 L=2.33 mult=1 m=1
xsourcen inn_source inn 0 sky130_fd_pr__res_high_po W=1.41 L=2.33 mult=1 m=1

xdut vdd 0 ibias inp inn out cotlatch_converter

* load out with a flip-flop D pin and 10 fF, its clock held low
xload 0 out 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cout out 0 10f

.control
tran 1p 6n 0 2p
meas tran supply_level find v(vdd) at=0.5n
let half = supply_level/2

* time both output edges from the source crossings
* The sources cross before the pins do, so the delay includes the converter's input load
* charged through the slave's loads.
meas tran rise_input when v(inp_source)=v(inn_source) rise=1
meas tran rise_output when v(out)=$&half rise=1
meas tran fall_input when v(inp_source)=v(inn_source) fall=1
meas tran fall_output when v(out)=$&half fall=1
let rise_ns = 1e9*(rise_output - rise_input)
let fall_ns = 1e9*(fall_output - fall_input)
* take the worse edge
let delay_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
print rise_ns fall_ns delay_ns
.endc
.end
