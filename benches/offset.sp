crivo_core offset bench

.param vin = 0
.param edge = 100p
.param period = {1/fclk}

* SEARCH WINDOW
* Ten halvings of +-102.4 mV leave an interval of 0.2 mV. An offset outside
* the window is printed as the window's edge, which fails its row.
.param window = 102.4m
.param steps = 10

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS, INP - INN = vin
Vinp INP 0 {vcm+vin/2}
Vinn INN 0 {vcm-vin/2}

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam window_value = {window}
.csparam steps_value = {steps}

.control
let midpoint = vdd_value/2
let stop = 2*period_value
let low = -window_value
let high = window_value
let positive = 0
let negative = 0
let undecided = 0

* BISECTION ON THE COMPARATOR'S OWN DECISIONS
* Each comparison starts from the operating point with CLK low and is read at
* the end of the second evaluation phase. The first one only settles the
* drains, which the operating point leaves near 2.6 V instead of the 2.2 V
* that a reset phase reaches. Read after the first, offsets came out up to
* 0.6 mV apart on the hand-sized schematic at tt_27.
let step = 0
while step < steps_value
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 10p $&stop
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
