{%- macro fet(name, drain, gate, source, size) -%}
{%- for finger in range(size.fingers) %}
X{{ name }}{% if size.fingers > 1 %}_{{ finger }}{% endif %} {{ drain }} {{ gate }} {{ source }} VSS sky130_fd_pr__nfet_g5v0d10v5 w={{ "%.3f" | format(size.width) }} l={{ "%.3f" | format(size.length) }}
{%- endfor %}
{%- endmacro -%}
* crivo_core preamplifier in its evaluation state, rendered by crivo.noise
* from crivo/templates/crivo_preamp_noise.spice.j2 and {{ design_name }}

* INPUTS, INP - INN = v(vin)
Vin VIN 0 DC 0 AC 1
Binp INP 0 V = {{ vcm }} + v(vin)/2
Binn INN 0 V = {{ vcm }} - v(vin)/2
Vvdd VDD 0 {{ vdd }}
Vvss VSS 0 0

* PAIR
{{ fet("M1", "pre_minus", "INP", "tail", s.pair.nfet) }}
{{ fet("M2", "pre_plus", "INN", "tail", s.pair.nfet) }}

{% if resistances is none -%}
* SWITCHES, FULLY ON
{{ fet("Mt1", "tail_sense", "VDD", "VSS", s.tail.nfet) }}
{{ fet("M3", "latch_minus", "VDD", "pre_minus_sense", s.switch.nfet) }}
{{ fet("M4", "latch_plus", "VDD", "pre_plus_sense", s.switch.nfet) }}
Vsense_tail tail tail_sense 0
Vsense_minus pre_minus_sense pre_minus 0
Vsense_plus pre_plus_sense pre_plus 0
{%- else -%}
* SWITCHES AS THEIR ON-RESISTANCE
Rt1 tail VSS {{ "%.6g" | format(resistances.tail) }}
R3 latch_minus pre_minus {{ "%.6g" | format(resistances.minus) }}
R4 latch_plus pre_plus {{ "%.6g" | format(resistances.plus) }}
{%- endif %}

* LATCH NODES HELD NEAR CLK2
* The hold sources take the pair's current, and Bout reads their difference
* in amperes as volts, so that .noise has a node to refer to the input.
Vhold_minus latch_minus 0 {{ "%.6g" | format(hold.minus) }}
Vhold_plus latch_plus 0 {{ "%.6g" | format(hold.plus) }}
Bout out 0 V = i(Vhold_minus) - i(Vhold_plus)
