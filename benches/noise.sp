crivo_core noise bench, run by crivo.noise with noise_amplitude, noise_step and spread

.param edge = 100p
.param period = {1/fclk}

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

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2 + shift} {edge} {edge} {period/2-edge} {period})

* INPUTS, INP - INN = v(vin) plus the noise
Vstep VIN_STEP 0 0
Rstep VIN_STEP VIN 1k
Cstep VIN 0 0.1p

* NOISE IN SERIES WITH INP
* A source in series, not a term of Binp. With the noise node in Binp's
* expression a period of the extracted core took about 30 s against 0.2 s,
* whatever drove that node. The search runs with the source at zero and a
* step of a period, the decisions at its amplitude and step.
.param amplitude_now = 0
.param step_now = {period}
Binp INP_SOURCE 0 V = {vcm} + v(vin)/2
Vnoise INP INP_SOURCE DC 0 TRNOISE({amplitude_now} {step_now} 0 0)
Binn INN 0 V = {vcm} - v(vin)/2

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam window_value = {window}
.csparam steps_value = {steps}
.csparam decisions_value = {decisions}
.csparam levels_value = {levels}
.csparam spread_value = {spread}
.csparam noise_amplitude_value = {noise_amplitude}
.csparam noise_step_value = {noise_step}
.csparam shift_value = {shift}
.csparam search_step_value = 20p

.control
* Every vector is made before the first analysis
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
let offset_mv = 0
let input = 0
let outcome = 0
let index = 0
let read_time = 0
let change_time = 0
let stop_time = 0
let k = 0

* OFFSET WITHOUT NOISE
* The offset bench's bisection in one transient. Period 0 settles the drains
* from the operating point, comparison k runs in period k and is read at its
* end, and the next input is set a quarter period into the following reset
* phase, where the transient stops for it.
let k = 1
while k < steps_value
  let change_time = (k + 1.25)*period + shift_value
  stop when time = $&change_time
  let k = k + 1
end
let stop_time = (steps_value + 1)*period + shift_value
tran $&search_step_value $&stop_time

let k = 1
while k <= steps_value
  let read_time = (k + 1)*period + shift_value
  meas tran outp_end find v(outp) at=$&read_time
  meas tran outn_end find v(outn) at=$&read_time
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
  let middle = (low + high)/2
  if k < steps_value
    alter vstep dc = $&middle
    resume
  end
  let k = k + 1
end
let offset = middle
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"

* DECISIONS WITH NOISE
* A second transient from the operating point, with the source at its
* amplitude and step. Period 0 settles, and decision k runs in period k. The
* inputs cycle through the levels about the offset, so that a slow drift
* spreads evenly over them. The trnoise step bounds the time step throughout.
alterparam amplitude_now = $&noise_amplitude_value
alterparam step_now = $&noise_step_value
reset
delete all
let k = 1
while k < decisions_value
  let change_time = (k + 1.25)*period + shift_value
  stop when time = $&change_time
  let k = k + 1
end
let input = offset + spread_value*(0 - (levels_value - 1)/2)
alter vstep dc = $&input
let stop_time = (decisions_value + 1)*period + shift_value
tran $&noise_step_value $&stop_time

let k = 1
while k <= decisions_value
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
  if outcome lt 0
    echo "decision $&input undecided"
  else
    echo "decision $&input $&outcome"
  end

  if k < decisions_value
    let change_time = (k + 1.25)*period + shift_value
    let now = time[length(time) - 1]
    if abs(now - change_time) > noise_step_value
      let missed = missed + 1
    end
    let index = k - levels_value*floor(k/levels_value)
    let input = offset + spread_value*(index - (levels_value - 1)/2)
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
