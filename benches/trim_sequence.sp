crivo_tile trim search in one transient

.param edge = 100p
.param period = {1/fclk}
.param iref = 5u
.param print_step = 10p
.param trim_limit_mv = 1.5

* RESIDUAL WINDOW
* Seven halvings of +-12.8 mV leave an interval of 0.2 mV. A residual outside
* the window is printed as the window's edge.
.param window = 12.8m
.param residual_steps = 7
.param settle_periods = 1

* SUPPLY, CLOCK AND BIAS
* IREF comes from its own supply, so that VDD carries only the tile's current
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* INPUTS, INP - INN = v(vin), SHORTED AT VCM DURING THE SEARCH
* The search sets Vstep and the trim levels between comparisons. Each RC
* gives its step an edge of about 0.2 ns.
Vstep VIN_STEP 0 0
Rstep VIN_STEP VIN 1k
Cstep VIN 0 0.1p
Binp INP 0 V = {vcm} + v(vin)/2
Binn INN 0 V = {vcm} - v(vin)/2

* TRIM LEVELS, ALL LOW AT THE START
Vtrim4 T4_STEP 0 0
Vtrim3 T3_STEP 0 0
Vtrim2 T2_STEP 0 0
Vtrim1 T1_STEP 0 0
Vtrim0 T0_STEP 0 0
Rtrim4 T4_STEP T4 1k
Rtrim3 T3_STEP T3 1k
Rtrim2 T2_STEP T2 1k
Rtrim1 T1_STEP T1 1k
Rtrim0 T0_STEP T0 1k
Ctrim4 T4 0 0.1p
Ctrim3 T3 0 0.1p
Ctrim2 T2 0 0.1p
Ctrim1 T1 0 0.1p
Ctrim0 T0 0 0.1p
Btrim4 TRIM4 0 V = v(t4)
Btrim3 TRIM3 0 V = v(t3)
Btrim2 TRIM2 0 V = v(t2)
Btrim1 TRIM1 0 V = v(t1)
Btrim0 TRIM0 0 V = v(t0)

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF crivo_tile
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam limit_value = {trim_limit_mv*1e-3}
.csparam window_value = {window}
.csparam residual_value = {residual_steps}
.csparam settle_value = {settle_periods}
.csparam print_step_value = {print_step}

.control
let midpoint = vdd_value/2
let period = period_value
let undecided = 0
let decision = 0
let first = 0
let sign_bit = 0
let bit = 3
let bits = vector(4)*0
let trim_code = 0
let trim_pass = 1
let low = -window_value
let high = window_value
let middle = 0
let positive = 0
let negative = 0
let vos_trim_mv = 0
let index = 0
let read_time = 0
let change_time = 0

* ONE TRANSIENT FOR THE WHOLE SEARCH
* Period 0 settles the drains from the operating point. Comparison 0 takes
* the sign, 1 to 4 take TRIM3 to TRIM0, 5 and 6 are the proof at plus and
* minus the limit, and the residual steps follow. Each comparison is read at
* the end of its period. The next code or input is set a quarter period into
* the following reset phase, where the transient stops for it. A new code is
* held for settle_periods more periods before its comparison, because the
* DAC's inner nodes take about a period to settle after a change.
let comparisons = 7 + residual_value
let read_times = vector(comparisons)*0
let elapsed = 1
let k = 0
while k < comparisons
  let elapsed = elapsed + 1
  if (k ge 1) & (k le 5)
    let elapsed = elapsed + settle_value
  end
  let read_times[k] = elapsed*period
  if k ge 1
    let change_time = read_times[k - 1] + period/4
    stop when time = $&change_time
  end
  let k = k + 1
end
let stop_time = read_times[comparisons - 1]
tran $&print_step_value $&stop_time

while index < comparisons
  let read_time = read_times[index]
  meas tran outp_end find v(outp) at=$&read_time
  meas tran outn_end find v(outn) at=$&read_time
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

  * SIGN FROM THE DECISION AT CODE ZERO
  * OUTN high with the inputs shorted means a positive offset, which TRIM4
  * high moves negative
  if index eq 0
    let first = decision
    if first lt 0
      let sign_bit = 1
      alter vtrim4 dc = $&vdd_value
    end
    alter vtrim3 dc = $&vdd_value
  end

  * MAGNITUDE, TRIM3 TO TRIM0
  * Each bit stays set unless the decision flips, so the search truncates
  if (index ge 1) & (index le 4)
    let bit = 4 - index
    if decision eq first
      let bits[bit] = 1
    else
      alter vtrim$&bit dc = 0
    end
    if bit gt 0
      let bit = bit - 1
      alter vtrim$&bit dc = $&vdd_value
    else
      alter vstep dc = $&limit_value
    end
  end

  * PROOF AT PLUS AND MINUS THE LIMIT
  if index eq 5
    if decision ne 1
      let trim_pass = 0
    end
    let middle = -limit_value
    alter vstep dc = $&middle
  end
  if index eq 6
    if decision ne -1
      let trim_pass = 0
    end
    let middle = 0
    alter vstep dc = 0
  end

  * RESIDUAL OFFSET, FOR THE RECORD ONLY
  if index ge 7
    if decision eq 1
      let high = middle
      let positive = positive + 1
    end
    if decision eq -1
      let low = middle
      let negative = negative + 1
    end
    let middle = (low + high)/2
    alter vstep dc = $&middle
  end

  let index = index + 1
  if index < comparisons
    resume
  end
end
let trim_code = 16*sign_bit + 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]
let vos_trim_mv = (low + high)/2*1e3
if positive eq residual_value
  let vos_trim_mv = -window_value*1e3
end
if negative eq residual_value
  let vos_trim_mv = window_value*1e3
end

* RESULT
* A comparison without a decision prints no result, which fails the row
if undecided eq 0
  echo "trim_code = $&trim_code"
  echo "trim_pass = $&trim_pass"
  if residual_value gt 0
    echo "vos_trim_mv = $&vos_trim_mv"
  end
else
  echo "trim: $&undecided comparisons without a decision"
end
.endc
.end
