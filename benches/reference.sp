crivo_ref reference bench

.param ramp = 1u
.param settle = 20u
.param release = 1n
.param print_step = 20n
.param nearness = 0.02

* SUPPLY
* The ramp drives the transient, the DC level the operating point and the
* sweep
Vvdd VDD 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Vvss VSS 0 0

* REFERENCE INTO THE BIAS CELL
Xdut VDD VSS IREF crivo_ref
Vsense IREF LOAD 0
Xload VSS LOAD crivo_bias

* ZERO-CURRENT STATE
* Left free, the mirror's gates lag the ramp behind the drains' junctions, and
* that alone starts a loop with no start-up branch. The switches hold the
* loop in its zero-current state through the ramp instead, and let it go
* when the supply is up. They are open in the operating point and the sweep.
Vhold HOLD 0 DC 0 PWL(0 1 {ramp} 1 {ramp+release} 0)
Shold_p VDD xdut.gate_p HOLD 0 hold_switch
Shold_n xdut.gate_n VSS HOLD 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* The running solution, which the operating point and the sweep must find
* rather than the loop's zero-current one
.nodeset v(xdut.gate_n)=0.8

.csparam vdd_value = {vdd}
.csparam ramp_value = {ramp}
.csparam free_value = {ramp+release}
.csparam stop_value = {ramp+settle}
.csparam print_step_value = {print_step}
.csparam nearness_value = {nearness}

.control
* Every vector is made before the first analysis
let stop_time = stop_value
let read_time = stop_value - print_step_value
let iref_ua = 0
let supply_ua = 0
let per_volt_pct = 0
let end_ua = 0
let started = 0
let startup_us = 0

* OPERATING POINT
op
let iref_ua = i(vsense)*1e6
let supply_ua = -i(vvdd)*1e6
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"

* SUPPLY SWEEP
* The sweep runs a step past each end, as a measure at its last point fails
dc vvdd 2.95 3.65 0.05
meas dc iref_low find i(vsense) at=3.0
meas dc iref_high find i(vsense) at=3.6
let per_volt_pct = (iref_high - iref_low)/0.6/(iref_ua*1e-6)*100
echo "per_volt_pct = $&per_volt_pct"

* START-UP FROM ZERO
* Every node starts at 0 V and the supply ramps from 0. The start-up time
* runs from the loop's release to the last time IREF is 10 % away from the
* operating point.
* Trapezoidal integration leaves the slow loop ringing about its operating
* point at this step. Gear does not.
option method=gear
tran $&print_step_value $&stop_time 0 $&print_step_value uic
meas tran end_current find i(vsense) at=$&read_time
let end_ua = end_current*1e6
let started = abs(end_ua - iref_ua) <= nearness_value*iref_ua
echo "end_ua = $&end_ua"
echo "started = $&started"

* A loop that stays at zero has no start-up time
if started > 0.5
  let error = abs(i(vsense)/(iref_ua*1e-6) - 1)
  meas tran settled when error=0.1 cross=last
  let startup_us = (settled - free_value)*1e6
  echo "startup_us = $&startup_us"
end
.endc
.end
