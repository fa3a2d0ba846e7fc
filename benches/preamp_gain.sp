crivo_core preamp gain bench

.param edge = 100p
.param period = {1/fclk}
.param print_step = 10p

* SUPPLY AND CLOCK
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vclk CLK 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* INPUTS
* Periods 1 and 2 take +vid and -vid. Period 0 only settles the start.
Vinp INP 0 PWL(0 {vcm+vid/2}
+ {2.25*period} {vcm+vid/2} {2.25*period+edge} {vcm-vid/2})
Vinn INN 0 PWL(0 {vcm-vid/2}
+ {2.25*period} {vcm-vid/2} {2.25*period+edge} {vcm+vid/2})

* DEVICE UNDER TEST
Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core
Cloadp OUTP 0 {cload}
Cloadn OUTN 0 {cload}

.csparam vdd_value = {vdd}
.csparam vid_value = {vid}
.csparam period_value = {period}
.csparam print_step_value = {print_step}

.control
let period = period_value
let half = period/2
let midpoint = vdd_value/2
let stop = 3*period
tran $&print_step_value $&stop

* LEVELS AT CLK2
* The differences of period 1 (+vid) and period 2 (-vid) over 2 vid are the
* gains from the input to the drains and to the latch nodes at clk2, free of
* the systematic part.
foreach k 1 2
  let start = $k*period + half
  let end = ($k + 1)*period
  meas tran clk1_time when v(xdut.clk1)=$&midpoint rise=1 from=$&start to=$&end
  meas tran clk2_time when v(xdut.clk2)=$&midpoint rise=1 from=$&start to=$&end
  meas tran drain_$k find v(xdut.pre_plus) at=clk2_time
  meas tran other_drain_$k find v(xdut.pre_minus) at=clk2_time
  meas tran node_$k find v(xdut.latch_plus) at=clk2_time
  meas tran other_node_$k find v(xdut.latch_minus) at=clk2_time
  let pre_$k = other_drain_$k - drain_$k
  let latch_$k = node_$k - other_node_$k
  meas tran tail_$k find v(xdut.tail) at=clk2_time
  meas tran start_$k find v(xdut.pre_plus) at=clk1_time
end
let pre_gain = (pre_1 - pre_2)/(-2*vid_value)
let latch_gain = (latch_1 - latch_2)/(2*vid_value)
let t12_ns = (clk2_time - clk1_time)*1e9
echo "t12_ns = $&t12_ns"
echo "drain_start_v = $&start_2"
echo "drain_v = $&drain_2"
echo "latch_v = $&node_2"
echo "tail_v = $&tail_2"
echo "pre_gain = $&pre_gain"
echo "latch_gain = $&latch_gain"
.endc
.end
