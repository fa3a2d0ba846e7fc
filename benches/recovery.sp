crivo_core recovery bench

.param large_high = 2.4
.param large_low = 0.9
.param edge = 100p
.param period = {1/fclk}
.param print_step = 100p

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS
* Periods 0 to 4 take -vid, a large negative input, +vid, a large positive
* input and -vid. Period 0 only settles the start.
Vinp INP 0 PWL(0 {vcm-vid/2}
+ {1.25*period} {vcm-vid/2} {1.25*period+edge} {large_low}
+ {2.25*period} {large_low} {2.25*period+edge} {vcm+vid/2}
+ {3.25*period} {vcm+vid/2} {3.25*period+edge} {large_high}
+ {4.25*period} {large_high} {4.25*period+edge} {vcm-vid/2})
Vinn INN 0 PWL(0 {vcm+vid/2}
+ {1.25*period} {vcm+vid/2} {1.25*period+edge} {large_high}
+ {2.25*period} {large_high} {2.25*period+edge} {vcm-vid/2}
+ {3.25*period} {vcm-vid/2} {3.25*period+edge} {large_low}
+ {4.25*period} {large_low} {4.25*period+edge} {vcm+vid/2})

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam period_value = {period}
.csparam print_step_value = {print_step}

.control
let period = period_value
let midpoint = vdd_value/2
let stop = 5*period
tran $&print_step_value $&stop

* RECOVERY FROM A LARGE INPUT
* Period 2 decides +vid after the large negative input, period 4 decides -vid
* after the large positive one
let recovered = 1
foreach k 2 4
  if $k eq 2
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
