crivo_tile offset shift over Vcm bench

.param edge = 100p
.param period = {1/fclk}
.param iref = 5u
* PRINT STEPS
* The search runs at the trim bench's step, so that it ends on the codes of
* the trimmed_offset row. The bisections need a finer step than the offset
* bench. At Vcm 3.0 V, 50 and 100 ps moved offsets by up to 4 and 5 mV
* against 10 ps, where 20 ps moved them by at most one interval.
.param print_step = 20p
.param search_step = 100p

* OFFSET WINDOWS
* Ten halvings of +-102.4 mV leave an interval of 0.2 mV, as in the offset
* bench. At vcm_min and vcm_max the window is centred on the offset at the
* trim level, so an offset outside it is printed as the window's edge and the
* shift reads at least 102.4 mV, which fails the row.
.param window = 102.4m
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

* INPUTS, INP - INN = v(vin), SHORTED AT VCM DURING THE TRIM SEARCH
* The bisections set Vstep between comparisons. The RC gives the step an edge
* of about 0.2 ns.
Vstep VIN_STEP 0 0
Rstep VIN_STEP VIN 1k
Cstep VIN 0 0.1p
Binp INP 0 V = {vcm} + v(vin)/2
Binn INN 0 V = {vcm} - v(vin)/2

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
.csparam trim_level = {vcm}
.csparam low_level = {vcm_min}
.csparam high_level = {vcm_max}
.csparam window_value = {window}
.csparam steps_value = {steps}
.csparam print_step_value = {print_step}
.csparam search_step_value = {search_step}

.control
* Every vector is made before the first analysis. One made later belongs to
* that analysis's plot and is gone after the next one.
let midpoint = vdd_value/2
let period = period_value
let stop = 2*period
let undecided = 0
let decision = 0
let first = 0
let sign_bit = 0
let bit = 3
let bits = vector(4)*0
let trim_code = 0

* Vcm of the three bisections, the trim level first. They are copied here
* because alterparam vcm and reset evaluate trim_level again.
let levels = vector(3)*0
let levels[0] = trim_level
let levels[1] = low_level
let levels[2] = high_level
let offsets = vector(3)*0
let point = 0
let level = 0
let centre = 0
let low = 0
let high = 0
let middle = 0
let positive = 0
let negative = 0
let step = 0
let k = 0
let change_time = 0
let read_time = 0
let stop_time = (steps_value + 1)*period
let clipped = 0
let vos_trim_level_mv = 0
let vos_low_level_mv = 0
let vos_high_level_mv = 0
let shift_mv = 0
let shift_from_trim_level_mv = 0

* TRIM SEARCH AT THE TRIM LEVEL
* The trim bench's search. Each comparison starts from the operating point
* and is read at the end of the second evaluation phase. decision is +1 for
* OUTP high, -1 for OUTN high and 0 for neither. OUTN high with the inputs
* shorted means a positive offset, which TRIM4 high moves negative.
reset
tran $&search_step_value $&stop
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

* Each bit stays set unless the decision flips, so the search truncates
while bit ge 0
  alterparam t$&bit = 1
  reset
  tran $&search_step_value $&stop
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

* OFFSET AT EACH VCM, CODE KEPT
* The offset bench's bisection in one transient for each Vcm. Period 0
* settles the drains from the operating point, comparison k runs in period k,
* and the next input is set a quarter period into the following reset phase.
* The sample keeps its mismatch across alterparam and reset.
while point < 3
  let level = levels[point]
  alterparam vcm = $&level
  reset
  delete all
  let k = 1
  while k < steps_value
    let change_time = (k + 1.25)*period
    stop when time = $&change_time
    let k = k + 1
  end

  if point gt 0
    let centre = offsets[0]*1e-3
  end
  let low = centre - window_value
  let high = centre + window_value
  let middle = centre
  let positive = 0
  let negative = 0
  let step = 0
  alter vstep dc = $&middle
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

  let offsets[point] = (low + high)/2*1e3
  if positive eq steps_value
    let offsets[point] = (centre - window_value)*1e3
  end
  if negative eq steps_value
    let offsets[point] = (centre + window_value)*1e3
  end
  if (point eq 0) & ((positive eq steps_value) | (negative eq steps_value))
    let clipped = 1
  end
  let point = point + 1
end

* SHIFT
* shift_mv is the row's figure, the largest minus the smallest of the three
* offsets. shift_from_trim_level_mv is the largest distance from the offset
* at the trim level, for the record.
let vos_trim_level_mv = offsets[0]
let vos_low_level_mv = offsets[1]
let vos_high_level_mv = offsets[2]
let shift_mv = vecmax(offsets) - vecmin(offsets)
let shift_from_trim_level_mv = vecmax(abs(offsets - offsets[0]))

* RESULT
* A comparison without a decision prints no result, which fails the row. So
* does an offset outside the window at the trim level, where the trim search
* has failed and the end windows have no true centre.
if (undecided eq 0) & (clipped eq 0)
  echo "trim_code = $&trim_code"
  echo "vos_trim_level_mv = $&vos_trim_level_mv"
  echo "vos_low_level_mv = $&vos_low_level_mv"
  echo "vos_high_level_mv = $&vos_high_level_mv"
  echo "shift_mv = $&shift_mv"
  echo "shift_from_trim_level_mv = $&shift_from_trim_level_mv"
end
if undecided gt 0
  echo "cm_sweep: $&undecided comparisons without a decision"
end
if clipped gt 0
  echo "cm_sweep: offset at the trim level outside the +-$&window_value V window"
end
.endc
.end
