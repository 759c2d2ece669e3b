* cotlatch trim DAC step bench
.param vdd=1.8
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 short=0

* outputs held where the preamplifier's loads sit, 0.45 V below the supply
.param hold={vdd - 0.45}

* supply and the bias line from the mirror
vdd vdd 0 {vdd}
ibias vdd ibias 23.125u

* hold both outputs, each source reading the current its side sinks
vholdp outp 0 {hold}
vholdn outn 0 {hold}

* trim code and short through the kit buffers
.include fixture/code.sp

xdut vdd 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 short_inputs outp outn cotlatch_trim_dac

.control
* read the supply once, since the code levels follow it
op
let measured = v(vdd)
set supply = "$&measured"
destroy all

* keep the differential current of every code in the constants plot, which outlives each op
let difference = vector(64)
let code = 0

* step through the codes
while code lt 64
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  let level = b0*$supply
  alter vcode0 dc = $&level
  let level = b1*$supply
  alter vcode1 dc = $&level
  let level = b2*$supply
  alter vcode2 dc = $&level
  let level = b3*$supply
  alter vcode3 dc = $&level
  let level = b4*$supply
  alter vcode4 dc = $&level
  let level = b5*$supply
  alter vcode5 dc = $&level
  op
  let difference[code] = i(vholdn) - i(vholdp)
  destroy all
  let code = code + 1
end

* scale the unit from the full span, two units a code
let unit = (difference[63] - difference[0]) / 126
let unit_ua = unit * 1e6

* find the largest step error between adjacent codes
let step_error = 0
let worst_code = 0
let code = 0
while code lt 63
  let error = abs(difference[code + 1] - difference[code] - 2*unit) / unit
  if error gt step_error
    let step_error = error
    let worst_code = code
  end
  let code = code + 1
end
print unit_ua worst_code step_error
.endc
.end
