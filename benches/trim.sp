crivo_tile trim bench

.param vin = 0
.param edge = 100p
.param period = {1/fclk}
.param iref = 5u
.param print_step = 100p

* RESIDUAL WINDOW
* Seven halvings of +-12.8 mV leave an interval of 0.2 mV. A residual outside
* the window is printed as the window's edge. No row reads the residual, so
* the row's run takes no steps and make trim-residual takes seven.
.param window = 12.8m
.param steps = 0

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

* INPUTS, SHORTED AT VCM DURING THE SEARCH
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
.csparam limit_value = {trim_limit_mv*1e-3}
.csparam window_value = {window}
.csparam steps_value = {steps}
.csparam print_step_value = {print_step}

.control
* Every vector is made before the first analysis. One made later belongs to
* that analysis's plot and is gone after the next one.
let midpoint = vdd_value/2
let stop = 2*period_value
let undecided = 0
let decision = 0
let first = 0
let sign_bit = 0
let bit = 3
let bits = vector(4)*0
let trim_code = 0
let trim_pass = 1
let proof = 1
let probe = 0
let low = -window_value
let high = window_value
let middle = 0
let positive = 0
let negative = 0
let step = 0
let vos_trim_mv = 0

* Each comparison starts from the operating point and is read at the end of
* the second evaluation phase. decision is +1 for OUTP high, -1 for OUTN high
* and 0 for neither. The search does not run in one transient as the offset
* bench does. There a new code needs a period to settle and a unit is worth
* less, so the search ends on other codes (doc/trim.md).

* SIGN FROM THE DECISION AT CODE ZERO
* OUTN high with the inputs shorted means a positive offset, which TRIM4
* high moves negative
alterparam vin = 0
reset
tran $&print_step_value $&stop
meas tran outp_end find v(outp) at=$&stop
meas tran outn_end find v(outn) at=$&stop
if (outp_end gt midpoint) & (outn_end lt midpoint)
  let first = 1
end
if (outn_end gt midpoint) & (outp_end lt midpoint)
  let first = -1
end
if first eq 0
  let undecided = undecided + 1
end
if first lt 0
  let sign_bit = 1
end
alterparam t4 = $&sign_bit

* MAGNITUDE, TRIM3 TO TRIM0
* Each bit stays set unless the decision flips, so the search truncates
while bit ge 0
  alterparam t$&bit = 1
  reset
  tran $&print_step_value $&stop
  meas tran outp_end find v(outp) at=$&stop
  meas tran outn_end find v(outn) at=$&stop
  let decision = 0
  if (outp_end gt midpoint) & (outn_end lt midpoint)
    let decision = 1
  end
  if (outn_end gt midpoint) & (outp_end lt midpoint)
    let decision = -1
  end
  if decision eq 0
    let undecided = undecided + 1
  end
  if decision eq first
    let bits[bit] = 1
  else
    alterparam t$&bit = 0
  end
  let bit = bit - 1
end
let trim_code = 16*sign_bit + 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]

* PROOF AT PLUS AND MINUS THE LIMIT
while proof ge -1
  let probe = proof*limit_value
  alterparam vin = $&probe
  reset
  tran $&print_step_value $&stop
  meas tran outp_end find v(outp) at=$&stop
  meas tran outn_end find v(outn) at=$&stop
  let decision = 0
  if (outp_end gt midpoint) & (outn_end lt midpoint)
    let decision = 1
  end
  if (outn_end gt midpoint) & (outp_end lt midpoint)
    let decision = -1
  end
  if decision eq 0
    let undecided = undecided + 1
  end
  if decision ne proof
    let trim_pass = 0
  end
  let proof = proof - 2
end

* RESIDUAL OFFSET, FOR THE RECORD ONLY
while step < steps_value
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran $&print_step_value $&stop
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
      let undecided = undecided + 1
    end
  end
  let step = step + 1
end
let vos_trim_mv = (low + high)/2*1e3
if positive eq steps_value
  let vos_trim_mv = -window_value*1e3
end
if negative eq steps_value
  let vos_trim_mv = window_value*1e3
end

* RESULT
* A comparison without a decision prints no result, which fails the row
if undecided eq 0
  echo "trim_code = $&trim_code"
  echo "trim_pass = $&trim_pass"
  if steps_value gt 0
    echo "vos_trim_mv = $&vos_trim_mv"
  end
else
  echo "trim: $&undecided comparisons without a decision"
end
.endc
.end
