crivo_tile noise bench, run by crivo.noise with noise_amplitude, noise_step and spread

.param edge = 100p
.param period = {1/fclk}
.param iref = 5u

* The clock and the stops sit a quarter noise step off the trnoise grid, so
* that neither end of a 100 ps edge falls on it at a step of 25 to 400 ps. A
* trnoise breakpoint on a clock edge stopped the transient with a time step
* too small.
.param shift = {noise_step/4}

* SEARCH WINDOW AND DECISIONS
* Eight halvings of +-12.8 mV leave an interval of 0.1 mV. The corners carry
* no mismatch, so the offset is the systematic one, well inside the window.
.param window = 12.8m
.param steps = 8
.param decisions = 128
.param levels = 8

* SUPPLY, CLOCK AND BIAS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2 + shift} {edge} {edge} {period/2-edge} {period})
* IREF comes from its own supply, as in the tile's other benches
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* INPUTS, INP - INN = v(vin) plus the noise
Vstep VIN_STEP 0 0
Rstep VIN_STEP VIN 1k
Cstep VIN 0 0.1p

* NOISE IN SERIES WITH INP
* The gate keeps the noise out of the search and lets it in from the reset
* phase before the first decision.
Vnoise NOISE 0 DC 0 TRNOISE({noise_amplitude} {noise_step} 0 0)
Vgate GATE 0 PWL(0 0 {(steps + 1.25)*period + shift} 0 {(steps + 1.25)*period + shift + edge} 1)
Binp INP 0 V = {vcm} + v(vin)/2 + v(noise)*v(gate)
Binn INN 0 V = {vcm} - v(vin)/2

* TRIM AT CODE ZERO
Vtrim4 TRIM4 0 0
Vtrim3 TRIM3 0 0
Vtrim2 TRIM2 0 0
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF crivo_tile
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam window_value = {window}
.csparam steps_value = {steps}
.csparam decisions_value = {decisions}
.csparam levels_value = {levels}
.csparam spread_value = {spread}
.csparam noise_step_value = {noise_step}
.csparam shift_value = {shift}

.control
let midpoint = vdd_value/2
let period = period_value
let low = -window_value
let high = window_value
let middle = 0
let positive = 0
let negative = 0
let undecided = 0
let missed = 0
let now = 0
let offset = 0
let input = 0
let outcome = 0
let comparisons = steps_value + decisions_value
let read_time = 0
let change_time = 0

* ONE TRANSIENT
* Comparison k runs in period k and is read at its end. The next input is
* set a quarter period into the following reset phase, where the transient
* stops for it. The trnoise step bounds the time step throughout.
let k = 1
while k < comparisons
  let change_time = (k + 1.25)*period + shift_value
  stop when time = $&change_time
  let k = k + 1
end
let stop_time = (comparisons + 1.25)*period
tran $&noise_step_value $&stop_time

* READING EACH COMPARISON
* The first steps comparisons bisect for the offset without noise. The
* decisions then cycle through the levels about it, so that a slow drift
* spreads evenly over them.
let k = 1
while k <= comparisons
  let read_time = (k + 1)*period + shift_value
  meas tran outp_end find v(outp) at=$&read_time
  meas tran outn_end find v(outn) at=$&read_time
  let outcome = -1
  if (outp_end gt midpoint) & (outn_end lt midpoint)
    let outcome = 1
  end
  if (outn_end gt midpoint) & (outp_end lt midpoint)
    let outcome = 0
  end

  if k <= steps_value
    if outcome eq 1
      let high = middle
      let positive = positive + 1
    end
    if outcome eq 0
      let low = middle
      let negative = negative + 1
    end
    if outcome lt 0
      let undecided = undecided + 1
    end
    let middle = (low + high)/2
  else
    if outcome lt 0
      echo "decision $&input undecided"
    else
      echo "decision $&input $&outcome"
    end
  end

  if k eq steps_value
    let offset = middle
    let offset_mv = offset*1e3
    echo "offset_mv = $&offset_mv"
  end
  if k < comparisons
    let change_time = (k + 1.25)*period + shift_value
    let now = time[length(time) - 1]
    if abs(now - change_time) > noise_step_value
      let missed = missed + 1
    end
    if k >= steps_value
      let index = (k - steps_value) - levels_value*floor((k - steps_value)/levels_value)
      let input = offset + spread_value*(index - (levels_value - 1)/2)
    else
      let input = middle
    end

    alter vstep dc = $&input
    resume
  end
  let k = k + 1
end

* A search that ran to an edge or missed a decision prints why, which fails
* the run. So does a stop that the transient ran past, which happened at a
* noise step of 25 ps and would have shifted every later input by one
* comparison.
if (positive eq steps_value) | (negative eq steps_value)
  echo "noise: the offset is outside the window of $&window_value V"
end
if missed > 0
  echo "noise: the transient ran past $&missed of its stops"
end
if undecided > 0
  echo "noise: $&undecided search comparisons without a decision"
end
.endc
.end
