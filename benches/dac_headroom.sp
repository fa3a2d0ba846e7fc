crivo_dac headroom bench

.param iref = 5u

* SUPPLY AND BIAS
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vbias BIAS 0 {vdd}
Iref BIAS IREF {iref}

* ONE UNIT ON PRE_PLUS, FULL SCALE ON PRE_MINUS
* TRIM4 low enables the plus half and TRIM0 its unit. The minus half is
* enabled too by a second DAC with TRIM4 high and all four bits, and both
* share one bias cell as in the tile.
Vlow LOW 0 0
Vhigh HIGH 0 {vdd}
Vplus PRE_PLUS 0 2.2
Vminus PRE_MINUS 0 2.2
Xunit VDD VSS FLOAT_MINUS PRE_PLUS LOW LOW LOW LOW HIGH IREF crivo_dac
Xfull VDD VSS PRE_MINUS FLOAT_PLUS HIGH HIGH HIGH HIGH HIGH IREF crivo_dac
Xbias VSS IREF crivo_bias
Rminus FLOAT_MINUS 0 1G
Rplus FLOAT_PLUS 0 1G

.control
* Every vector is made before the first analysis
let unit_ua = 0
let full_ua = 0
let ratio = 0
let floor_current = 0
let headroom_level = 0

* DRAIN SWEEP
* The unit's current at the precharge level, and the lowest drain level at
* which it keeps 95 % of it
dc vplus 0 2.25 0.01
let unit = -i(vplus)
meas dc unit_top find unit at=2.2
let floor_current = 0.95*unit_top
meas dc headroom_level when unit=$&floor_current rise=1
let unit_ua = unit_top*1e6
echo "unit_ua = $&unit_ua"
echo "headroom_v = $&headroom_level"

* FULL SCALE OVER FIFTEEN UNITS
op
let full_ua = -i(vminus)*1e6
let ratio = full_ua/15/unit_ua
echo "full_scale_ua = $&full_ua"
echo "full_scale_ratio = $&ratio"
echo "bias_v = $&v(iref)"
.endc
.end
