crivo_core decision bench

.param large_high = 2.4
.param large_low = 0.9
.param edge = 100p
.param period = {1/fclk}

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS
* Periods 0 to 6 take -vid, +vid, -vid, a large negative input, +vid, a large
* positive input and -vid. Period 0 only settles the start.
Vinp INP 0 PWL(0 {vcm-vid/2}
+ {1.25*period} {vcm-vid/2} {1.25*period+edge} {vcm+vid/2}
+ {2.25*period} {vcm+vid/2} {2.25*period+edge} {vcm-vid/2}
+ {3.25*period} {vcm-vid/2} {3.25*period+edge} {large_low}
+ {4.25*period} {large_low} {4.25*period+edge} {vcm+vid/2}
+ {5.25*period} {vcm+vid/2} {5.25*period+edge} {large_high}
+ {6.25*period} {large_high} {6.25*period+edge} {vcm-vid/2})
Vinn INN 0 PWL(0 {vcm+vid/2}
+ {1.25*period} {vcm+vid/2} {1.25*period+edge} {vcm-vid/2}
+ {2.25*period} {vcm-vid/2} {2.25*period+edge} {vcm+vid/2}
+ {3.25*period} {vcm+vid/2} {3.25*period+edge} {large_high}
+ {4.25*period} {large_high} {4.25*period+edge} {vcm-vid/2}
+ {5.25*period} {vcm-vid/2} {5.25*period+edge} {large_low}
+ {6.25*period} {large_low} {6.25*period+edge} {vcm+vid/2})

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}

.control
let period = period_value
let half = period/2
let midpoint = vdd_value/2
let stop = 7.5*period
tran 10p $&stop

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

* RECOVERY FROM A LARGE INPUT
* Period 4 decides +vid after the large negative input, period 6 decides -vid
* after the large positive one.
let recovered = 1
foreach k 4 6
  if $k eq 4
    set winner = outp
    set loser = outn
  else
    set winner = outn
    set loser = outp
  end
  let end = ($k + 1)*period
  meas tran winner_end find v($winner) at=$&end
  meas tran loser_end find v($loser) at=$&end
  if (winner_end lt midpoint) | (loser_end gt midpoint)
    let recovered = 0
  end
end
echo "recovered = $&recovered"
.endc
.end
