{%- import "crivo_core.spice.j2" as core with context -%}
* crivo_tile, rendered by crivo.netlist from crivo/templates/crivo_tile.spice.j2
* and {{ design_name }}; edit those, not this file
{% include "crivo_dac.spice.j2" %}
{% include "crivo_bias.spice.j2" %}
.subckt crivo_tile VDD VSS INP INN CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF
{{ core.devices() }}

* TRIM DAC AND BIAS
* Not laid out yet, so their devices carry no junctions, unlike the core's
Xdac VDD VSS pre_minus pre_plus TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF crivo_dac
Xbias VSS IREF crivo_bias
.ends crivo_tile
