crivo_tile trimmed offset over Vcm

.param vin = 0
.param edge = 100p
.param period = {1/fclk}
.param iref = 5u
.param print_step = 50p

* TRIM SEARCH
* search = 0 skips it and keeps code zero
.param search = 1
.param vcm_trim = 1.65

* OFFSET WINDOW
* Eleven halvings of +-102.4 mV leave an interval of 0.1 mV. An offset outside
* the window is printed as the window's edge. A trimmed sample reached -19 mV
* at Vcm 3.0 V, past the +-12.8 mV of the trim bench.
.param window = 102.4m
.param steps = 11

* TRIM CODE, ONE LEVEL PER BIT
.param t4 = 0
.param t3 = 0
.param t2 = 0
.param t1 = 0
.param t0 = 0

* SUPPLY, CLOCK AND BIAS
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
.csparam search_value = {search}
.csparam trim_level = {vcm_trim}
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

* Vcm of vos_1p4_mv, vos_1p65_mv and vos_3p0_mv
compose levels values 1.4 1.65 3.0
let level = 0
let point = 0
let offsets = vector(3)*0
let low = 0
let high = 0
let middle = 0
let positive = 0
let negative = 0
let step = 0
let vos_1p4_mv = 0
let vos_1p65_mv = 0
let vos_3p0_mv = 0
let shift_mv = 0

* Each comparison starts from the operating point and is read at the end of
* the second evaluation phase.
* decision is +1 for OUTP high, -1 for OUTN high and 0 for neither.

* TRIM SEARCH AT VCM_TRIM
* The trim bench's search. OUTN high with the inputs shorted means a positive
* offset, which TRIM4 high moves negative.
if search_value eq 1
  alterparam vcm = $&trim_level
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
end

* OFFSET AT EACH VCM, CODE KEPT
* The offset bench's bisection. The sample keeps its mismatch across
* alterparam and reset.
while point < 3
  let level = levels[point]
  alterparam vcm = $&level
  let low = -window_value
  let high = window_value
  let positive = 0
  let negative = 0
  let step = 0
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
  let offsets[point] = (low + high)/2*1e3
  if positive eq steps_value
    let offsets[point] = -window_value*1e3
  end
  if negative eq steps_value
    let offsets[point] = window_value*1e3
  end
  let point = point + 1
end
let vos_1p4_mv = offsets[0]
let vos_1p65_mv = offsets[1]
let vos_3p0_mv = offsets[2]
let shift_mv = vecmax(offsets) - vecmin(offsets)

* RESULT
* A comparison without a decision prints no result, which fails the run
if undecided eq 0
  echo "trim_code = $&trim_code"
  echo "vos_1p4_mv = $&vos_1p4_mv"
  echo "vos_1p65_mv = $&vos_1p65_mv"
  echo "vos_3p0_mv = $&vos_3p0_mv"
  echo "shift_mv = $&shift_mv"
else
  echo "trim_vcm: $&undecided comparisons without a decision"
end
.endc
.end
