{%- import "devices.spice.j2" as device_macros -%}
{#- The device macros live apart, so that a cell can take them without the
core's sizes, and stay reachable here as core.fet and core.inverter -#}
{#- Junctions, when crivo.netlist gives them, map instance names to the areas
and perimeters of the strips that the layout generator draws. The DAC and the
bias take these macros too but are not laid out yet, so their devices find no
entry and carry no junction. -#}
{%- set drawn = junctions if junctions is defined else none -%}
{%- macro fet(name, kind, drain, gate, source, size) -%}
{{ device_macros.fet(name, kind, drain, gate, source, size, drawn) }}
{%- endmacro -%}
{%- macro inverter(name, input, output, sizes) -%}
{{ device_macros.inverter(name, input, output, sizes, drawn) }}
{%- endmacro -%}
* crivo_core, rendered by crivo.netlist from crivo/templates/crivo_core.spice.j2
* and {{ design_name }}; edit those, not this file
{#- The tile places these devices directly, so that the trim DAC reaches the
preamp drains, which are not ports of crivo_core -#}
{%- macro devices() %}
* CLOCK BUFFER AND DELAY
{{ inverter("Mck1", "CLK", "clk_bar", s.clock_in) }}
{{ inverter("Mck2", "clk_bar", "clk1", s.clock_drive) }}
{{ inverter("Mdl1", "clk1", "clk2_bar", s.delay_first) }}
{{ inverter("Mdl2", "clk2_bar", "clk2", s.delay_second) }}

* PREAMPLIFIER
{{ fet("Mt1", "nfet", "tail", "clk1", "VSS", s.tail.nfet) }}
{{ fet("M1", "nfet", "pre_minus", "INP", "tail", s.pair.nfet) }}
{{ fet("M2", "nfet", "pre_plus", "INN", "tail", s.pair.nfet) }}
{{ fet("Md1", "nfet", "tail", "VSS", "VSS", s.pair_dummy.nfet) }}
{{ fet("Md2", "nfet", "tail", "VSS", "VSS", s.pair_dummy.nfet) }}
{{ fet("Meq", "pfet", "pre_minus", "clk1", "pre_plus", s.equaliser.pfet) }}

* SWITCHES, GATES IN PHASE WITH THE OPPOSITE LATCH NODE
{{ fet("M3", "nfet", "latch_minus", "latch_plus", "pre_minus", s.switch.nfet) }}
{{ fet("M4", "nfet", "latch_plus", "latch_minus", "pre_plus", s.switch.nfet) }}

* LATCH
{{ fet("M5", "pfet", "latch_minus", "latch_plus", "VDD", s.latch.pfet) }}
{{ fet("M6", "pfet", "latch_plus", "latch_minus", "VDD", s.latch.pfet) }}
{{ fet("M7", "nfet", "latch_minus", "latch_plus", "latch_tail", s.latch.nfet) }}
{{ fet("M8", "nfet", "latch_plus", "latch_minus", "latch_tail", s.latch.nfet) }}
{{ fet("M9", "pfet", "latch_minus", "clk1", "VDD", s.reset.pfet) }}
{{ fet("M10", "pfet", "latch_plus", "clk1", "VDD", s.reset.pfet) }}
{{ fet("Mt2", "nfet", "latch_tail", "clk2", "VSS", s.latch_tail.nfet) }}

* OUTPUT INVERTERS, OUTP HIGH WHEN INP > INN
{{ inverter("Mop", "latch_minus", "OUTP", s.output) }}
{{ inverter("Mon", "latch_plus", "OUTN", s.output) }}
{%- endmacro %}
.subckt crivo_core VDD VSS INP INN CLK OUTP OUTN
{{ devices() }}
.ends crivo_core
