* cotlatch trim bench

.param vdd=1.8 vcm=1.1
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 short=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* clock held low, so the master tracks and the slave holds
vclkp clkp_source 0 0.7
vclkn clkn_source 0 1.1
rclkp clkp_source clkp 50
rclkn clkn_source clkn 50

* differential input through 50 ohm
vdiff diff 0 0
binp inp_source 0 v = {vcm} + v(diff)/2
binn inn_source 0 v = {vcm} - v(diff)/2
rinp inp_source inp 50
rinn inn_source inn 50

* trim code and short through the kit buffers
.include fixture/code.sp

xdut vdd 0 inp inn clkp clkn iref trim0 trim1 trim2 trim3 trim4 trim5 short_inputs out cotlatch
cout out 0 10f

.control
* read the supply once, since the code levels follow it
op
let measured = v(vdd)
set supply = "$&measured"
destroy all

* keep the search state in the constants plot, which outlives each op
let code = 0
let x = 0
let value = 0
let rising = 1
let slope = 0
let previous = 0
let previousvalue = 0
let havelow = 0
let havehigh = 0
let low = 0
let high = 0
let lowvalue = 0
let highvalue = 0
let next = 0
let null = 0
let lastnull = 0
let laststep = 0
let iteration = 0
let searching = 1

* probe both ends of the input range at code 0 for the sign and the slope
alter vdiff dc = -0.1
op
let lowvalue = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
destroy all
alter vdiff dc = 0.1
op
let highvalue = v(xdut.xcore.master_p) - v(xdut.xcore.master_n)
destroy all
let rising = 2*(highvalue gt lowvalue) - 1
let slope = abs(highvalue - lowvalue) / 0.2
echo "trim_probe $&lowvalue $&highvalue"

* null the master output for every code by secant steps from the last null plus the last step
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

  let x = lastnull + laststep
  let havelow = 0
  let havehigh = 0
  let iteration = 0
  let searching = 1
  while searching gt 0
    * apply the input as printed, so the bracket holds exactly the values simulated
    set text = "$&x"
    alter vdiff dc = $text
    op
    let value = rising * (v(xdut.xcore.master_p) - v(xdut.xcore.master_n))
    destroy all
    let x = $text
    let iteration = iteration + 1

    * keep the nearest point on each side of the null
    if value lt 0
      let low = x
      let lowvalue = value
      let havelow = 1
    else
      let high = x
      let highvalue = value
      let havehigh = 1
    end

    * stop once the null is bracketed within 10 uV
    if havelow * havehigh gt 0
      if high - low le 10u
        let searching = 0
      end
    end
    if iteration ge 40
      echo "trim_unbracketed $&code $&x $&value"
      let searching = 0
    end

    * take the secant slope where it is sound and step 2 uV past the predicted null
    if iteration gt 1
      if x ne previous
        let secant = (value - previousvalue) / (x - previous)
        if secant gt 0
          let slope = secant
        end
      end
    end
    let next = x - value/slope - 2u*(2*(value gt 0) - 1)

    * limit a step to 10 mV, where the master output is still far from clipping
    if abs(next - x) gt 10m
      let next = x + 10m*(2*(next gt x) - 1)
    end

    * bisect where the secant leaves the bracket
    if havelow * havehigh gt 0
      if next le low
        let next = (low + high)/2
      end
      if next ge high
        let next = (low + high)/2
      end
    end
    let previous = x
    let previousvalue = value
    let x = next
  end

  * interpolate inside the bracket
  if havelow * havehigh gt 0
    if high - low le 10u
      let null = low - lowvalue*(high - low)/(highvalue - lowvalue)
      echo "trim_code $&code $&null $&iteration"
      if code gt 0
        let laststep = null - lastnull
      end
      let lastnull = null
    end
  end
  let code = code + 1
end
.endc
.end
