{%- import "crivo_core.spice.j2" as core with context -%}
{%- macro half(side, drain, select) %}
{%- for bit in range(4) %}
{%- set weight = 2 ** bit %}
{%- set foot = {"width": s.dac_foot.nfet.width * weight, "length": s.dac_foot.nfet.length, "fingers": 1} %}
{%- set cascode = {"width": s.dac_cascode.nfet.width * weight, "length": s.dac_cascode.nfet.length, "fingers": 1} %}

* {{ side | upper }} HALF, BIT {{ bit }}, {{ weight }} UNIT{{ "S" if weight > 1 }}
{%- for unit in range(weight) %}
{{ core.fet("Ms" ~ side ~ bit ~ "_" ~ unit, "nfet", "sink_" ~ side ~ bit, "VBN", "VSS", s.dac_sink.nfet) }}
{%- endfor %}
{{ core.fet("Mh" ~ side ~ bit, "nfet", "foot_" ~ side ~ bit, select, "sink_" ~ side ~ bit, foot) }}
{{ core.fet("Mb" ~ side ~ bit, "nfet", "cascode_" ~ side ~ bit, "TRIM" ~ bit, "foot_" ~ side ~ bit, foot) }}
{{ core.fet("Mc" ~ side ~ bit, "nfet", drain, "VCAS", "cascode_" ~ side ~ bit, cascode) }}
{%- endfor %}
{%- endmacro -%}
* crivo_dac, rendered by crivo.netlist from crivo/templates/crivo_dac.spice.j2
* and {{ design_name }}; edit those, not this file
.subckt crivo_dac VDD VSS PRE_MINUS PRE_PLUS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN VCAS

* HALF SELECT
* TRIM4 high enables the half on pre_minus, low the half on pre_plus. The
* foot switch of a branch is two nfets in series, one on the half select and
* one on the magnitude bit. Both are static, so the units run through the
* reset phase too and their inner nodes are settled when clk1 rises.
{{ core.inverter("Mhs", "TRIM4", "select_plus", s.dac_select) }}
{{ half("minus", "PRE_MINUS", "TRIM4") }}
{{ half("plus", "PRE_PLUS", "select_plus") }}
.ends crivo_dac
