crivo_core offset bench

.param edge = 100p
.param period = {1/fclk}
.param print_step = 100p

* SEARCH WINDOW
* Ten halvings of +-102.4 mV leave an interval of 0.2 mV. An offset outside
* the window is printed as the window's edge, which fails its row.
.param window = 102.4m
.param steps = 10

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS, INP - INN = v(vin)
* The search sets Vstep between comparisons. The RC gives the step an edge of
* about 0.2 ns.
Vstep VIN_STEP 0 0
Rstep VIN_STEP VIN 1k
Cstep VIN 0 0.1p
Binp INP 0 V = {vcm} + v(vin)/2
Binn INN 0 V = {vcm} - v(vin)/2

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam window_value = {window}
.csparam steps_value = {steps}
.csparam print_step_value = {print_step}

.control
let midpoint = vdd_value/2
let period = period_value
let low = -window_value
let high = window_value
let middle = 0
let positive = 0
let negative = 0
let undecided = 0
let step = 0
let read_time = 0
let change_time = 0

* BISECTION IN ONE TRANSIENT
* Period 0 settles the drains from the operating point, which leaves them near
* 2.6 V instead of the 2.2 V that a reset phase reaches. Comparison k runs in
* period k and is read at its end. The next input is set a quarter period
* into the following reset phase, where the transient stops for it.
let k = 1
while k < steps_value
  let change_time = (k + 1.25)*period
  stop when time = $&change_time
  let k = k + 1
end
let stop_time = (steps_value + 1)*period
tran $&print_step_value $&stop_time

while step < steps_value
  let read_time = (step + 2)*period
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
  let step = step + 1
  if step < steps_value
    let middle = (low + high)/2
    alter vstep dc = $&middle
    resume
  end
end

* RESULT
* A comparison without a decision prints no offset, which fails the row.
let vos_mv = (low + high)/2*1e3
if positive eq steps_value
  let vos_mv = -window_value*1e3
end
if negative eq steps_value
  let vos_mv = window_value*1e3
end
if undecided eq 0
  echo "vos_mv = $&vos_mv"
else
  echo "offset: $&undecided comparisons without a decision"
end
.endc
.end
