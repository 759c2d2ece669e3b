* cotlatch pin capacitance bench
.param vdd=1.8 vcm=1.1
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1 short=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* each pin driven straight from its source, so the source current is the pin's
* The clock sits in track, clkp low; every pin gets its own run with ac 1.
vinp inp 0 dc {vcm} ac 0
vinn inn 0 dc {vcm} ac 0
vclkp clkp 0 dc 0.7 ac 0
vclkn clkn 0 dc 1.1 ac 0

* trim code and short through the kit buffers
.include fixture/code.sp

xdut vdd 0 inp inn clkp clkn iref trim0 trim1 trim2 trim3 trim4 trim5 short_inputs out cotlatch
xload out out 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
cout out 0 10f

.control
* read each pin's capacitance at 100 MHz from its source current, one ac plot a pin
foreach pin inp inn clkp clkn
  alter v$pin ac = 1
  ac lin 1 100meg 100meg
  let farads = abs(imag(i(v$pin))) / (2*pi*100e6)
  let {$pin}_ff = farads * 1e15
  print {$pin}_ff
  alter v$pin ac = 0
end

* compare the two input pins
let imbalance_ff = abs(ac1.inp_ff - ac2.inn_ff)
print imbalance_ff
.endc
.end
