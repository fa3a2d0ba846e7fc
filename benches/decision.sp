crivo_core decision bench

.param edge = 100p
.param period = {1/fclk}
.param print_step = 20p

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS
* Periods 0 to 2 take -vid, +vid and -vid. Period 0 only settles the start.
Vinp INP 0 PWL(0 {vcm-vid/2}
+ {1.25*period} {vcm-vid/2} {1.25*period+edge} {vcm+vid/2}
+ {2.25*period} {vcm+vid/2} {2.25*period+edge} {vcm-vid/2})
Vinn INN 0 PWL(0 {vcm+vid/2}
+ {1.25*period} {vcm+vid/2} {1.25*period+edge} {vcm-vid/2}
+ {2.25*period} {vcm-vid/2} {2.25*period+edge} {vcm+vid/2})

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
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
* the VDD charge of the whole period. A wrong decision prints the half period
* as its delay.
foreach k 1 2
  if $k eq 1
    set winner = outp
    set loser = outn
  else
    set winner = outn
    set loser = outp
  end
  let begin = $k*period
  let start = begin + half
  let end = begin + period

  meas tran clk1_time when v(xdut.clk1)=$&midpoint rise=1 from=$&start to=$&end
  meas tran clk2_time when v(xdut.clk2)=$&midpoint rise=1 from=$&start to=$&end

  let winner_time = end
  meas tran winner_time when v($winner)=$&midpoint rise=last from=$&start to=$&end
  meas tran winner_end find v($winner) at=$&end
  meas tran loser_end find v($loser) at=$&end
  meas tran loser_peak max v($loser) from=$&start to=$&end
  meas tran charge integ i(vvdd) from=$&begin to=$&end

  let delay_ns = half*1e9
  if (winner_end gt midpoint) & (loser_end lt midpoint)
    let delay_ns = (winner_time - clk2_time)*1e9
  end
  let t12_ns = (clk2_time - clk1_time)*1e9
  let energy_pj = -charge*vdd_value*1e12
  echo "t12_ns = $&t12_ns"
  echo "delay_ns = $&delay_ns"
  echo "energy_pj = $&energy_pj"
  echo "loser_peak_v = $&loser_peak"
end
.endc
.end
