crivo_tile trim transfer bench

.param vin = 0
.param edge = 100p
.param period = {1/fclk}
.param iref = 5u

* SEARCH WINDOW
* Ten halvings of +-25.6 mV leave an interval of 0.05 mV
.param window = 25.6m
.param steps = 10

* TRIM CODE, ONE LEVEL PER BIT
.param t4 = 0
.param t3 = 0
.param t2 = 0
.param t1 = 0
.param t0 = 0

* SUPPLY, CLOCK AND BIAS
* IREF comes from its own supply, so that VDD carries only the tile's current
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* INPUTS, INP - INN = vin
Vinp INP 0 {vcm+vin/2}
Vinn INN 0 {vcm-vin/2}

* TRIM LEVELS
Vtrim4 TRIM4 0 {vdd*t4}
Vtrim3 TRIM3 0 {vdd*t3}
Vtrim2 TRIM2 0 {vdd*t2}
Vtrim1 TRIM1 0 {vdd*t1}
Vtrim0 TRIM0 0 {vdd*t0}

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF crivo_tile
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam window_value = {window}
.csparam steps_value = {steps}

.control
* Every vector is made before the first analysis. One made later belongs to
* that analysis's plot and is gone after the next one.
let midpoint = vdd_value/2
let stop = 2*period_value
let undecided = 0
let missed = 0
let code = -15
let magnitude = 0
let sign_bit = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let low = 0
let high = 0
let middle = 0
let positive = 0
let negative = 0
let step = 0
let vos_mv = 0
let label = 0

* EVERY CODE FROM -15 TO +15
* A positive code sets TRIM4 low and sinks from pre_plus, which moves the
* offset positive. A negative code sets TRIM4 high.
while code < 16
  let magnitude = abs(code)
  let sign_bit = 0
  if code lt 0
    let sign_bit = 1
  end
  let b3 = floor(magnitude/8)
  let b2 = floor((magnitude - 8*b3)/4)
  let b1 = floor((magnitude - 8*b3 - 4*b2)/2)
  let b0 = magnitude - 8*b3 - 4*b2 - 2*b1
  alterparam t4 = $&sign_bit
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0

  * BISECTION ON THE COMPARATOR'S OWN DECISIONS
  * Read at the end of the second evaluation phase, as in the offset bench.
  * A 50 ps step, as in the trim bench.
  let low = -window_value
  let high = window_value
  let positive = 0
  let negative = 0
  let missed = 0
  let step = 0
  while step < steps_value
    let middle = (low + high)/2
    alterparam vin = $&middle
    reset
    tran 50p $&stop
    meas tran outp_end find v(outp) at=$&stop
    meas tran outn_end find v(outn) at=$&stop
    if (outp_end gt midpoint) & (outn_end lt midpoint)
      let high = middle
      let positive = positive + 1
    else
      if (outn_end gt midpoint) & (outp_end lt midpoint)
        let low = middle
        let negative = negative + 1
      else
        let missed = missed + 1
      end
    end
    let step = step + 1
  end

  let vos_mv = (low + high)/2*1e3
  if positive eq steps_value
    let vos_mv = -window_value*1e3
  end
  if negative eq steps_value
    let vos_mv = window_value*1e3
  end
  * A code with a comparison that gave no decision prints no offset, which
  * the transfer check counts as a missing code
  let label = abs(code)
  if missed gt 0
    let undecided = undecided + missed
  else
    if code lt 0
      echo "vos_mv_m$&label = $&vos_mv"
    else
      echo "vos_mv_p$&label = $&vos_mv"
    end
  end
  let code = code + 1
end

if undecided gt 0
  echo "trim_transfer: $&undecided comparisons without a decision"
end
.endc
.end
