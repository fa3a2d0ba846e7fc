crivo_tile decision bench

.param edge = 100p
.param iref = 5u
.param period = {1/fclk}
.param print_step = 20p

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
* IREF comes from its own supply at VDD, so that its share is counted apart
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* INPUTS
* Periods 0 to 2 take -vid, +vid and -vid. Period 0 only settles the start.
Vinp INP 0 PWL(0 {vcm-vid/2}
+ {1.25*period} {vcm-vid/2} {1.25*period+edge} {vcm+vid/2}
+ {2.25*period} {vcm+vid/2} {2.25*period+edge} {vcm-vid/2})
Vinn INN 0 PWL(0 {vcm+vid/2}
+ {1.25*period} {vcm+vid/2} {1.25*period+edge} {vcm-vid/2}
+ {2.25*period} {vcm-vid/2} {2.25*period+edge} {vcm+vid/2})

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
let stop = 3*period
tran $&print_step_value $&stop

* ONE MILLIVOLT COMPARISONS
* Periods 1 and 2, each a reset phase and then an evaluation phase. Energy is
* the charge of the whole period from VDD and from the IREF supply, times
* VDD. At full scale the DAC outweighs 1 mV, so both periods may decide the
* same way, and the bench reports no delay.
foreach k 1 2
  let begin = $k*period
  let start = begin + half
  let end = begin + period
  meas tran clk1_time when v(xdut.clk1)=$&midpoint rise=1 from=$&start to=$&end
  meas tran clk2_time when v(xdut.clk2)=$&midpoint rise=1 from=$&start to=$&end
  meas tran charge integ i(vvdd) from=$&begin to=$&end
  meas tran bias_charge integ i(vbias) from=$&begin to=$&end
  let t12_ns = (clk2_time - clk1_time)*1e9
  let energy_pj = -(charge + bias_charge)*vdd_value*1e12
  echo "t12_ns = $&t12_ns"
  echo "energy_pj = $&energy_pj"
end
.endc
.end
