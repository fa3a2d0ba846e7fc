crivo_tile static bench

.param vid = 1m
.param large = 0.5
.param edge = 100p
.param iref = 5u
.param period = {1/fclk}
.param print_step = 100p

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
* IREF comes from its own supply at VDD, so that its share is counted apart
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* INPUTS
* Periods 0 to 4 take -vid, +vid, -vid, +large and -large. Period 0 only
* settles the start. The large inputs are the first decisions of a conversion.
Vinp INP 0 PWL(0 {vcm-vid/2}
+ {1.25*period} {vcm-vid/2} {1.25*period+edge} {vcm+vid/2}
+ {2.25*period} {vcm+vid/2} {2.25*period+edge} {vcm-vid/2}
+ {3.25*period} {vcm-vid/2} {3.25*period+edge} {vcm+large/2}
+ {4.25*period} {vcm+large/2} {4.25*period+edge} {vcm-large/2})
Vinn INN 0 PWL(0 {vcm+vid/2}
+ {1.25*period} {vcm+vid/2} {1.25*period+edge} {vcm-vid/2}
+ {2.25*period} {vcm-vid/2} {2.25*period+edge} {vcm+vid/2}
+ {3.25*period} {vcm+vid/2} {3.25*period+edge} {vcm-large/2}
+ {4.25*period} {vcm-large/2} {4.25*period+edge} {vcm+large/2})

* TRIM CODE
* A signed code, -15 to +15. A negative code sets TRIM4 high.
.param magnitude = {abs(trim)}
.param t3 = {floor(magnitude/8)}
.param t2 = {floor(magnitude/4) - 2*t3}
.param t1 = {floor(magnitude/2) - 4*t3 - 2*t2}
.param t0 = {magnitude - 8*t3 - 4*t2 - 2*t1}
Vtrim4 TRIM4 0 {trim < 0 ? vdd : 0}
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
.csparam print_step_value = {print_step}

.control
let period = period_value
let half = period/2
let midpoint = vdd_value/2
let stop = 5*period

* Trapezoidal integration rings in the supply current of a settled tile by
* about 0.35 uA from one step to the next, so one sample reads hundreds of nA.
* Gear does not ring.
option method=gear
tran $&print_step_value $&stop

* CURRENT AFTER EACH DECISION
* Periods 1 to 4, drawn current positive
foreach k 1 2 3 4
  let start = $k*period + half
  let end = start + half
  meas tran clk2_time when v(xdut.clk2)=$&midpoint rise=1 from=$&start to=$&end
  let static_time = clk2_time + 5n
  meas tran supply_current find i(vvdd) at=$&static_time
  let idd_na = -supply_current*1e9
  echo "idd_na = $&idd_na"
end
.endc
.end
