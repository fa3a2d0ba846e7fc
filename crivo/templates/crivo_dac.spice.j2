{%- import "crivo_core.spice.j2" as core with context -%}
{%- macro half(side, drain, select) %}
{%- for bit in range(4) %}
{%- set weight = 2 ** bit %}
{%- set foot = {"width": s.dac_foot.nfet.width * weight, "length": s.dac_foot.nfet.length, "fingers": 1} %}
{%- set cascode = {"width": s.dac_cascode.nfet.width * weight, "length": s.dac_cascode.nfet.length, "fingers": 1} %}

* {{ side | upper }} HALF, BIT {{ bit }}, {{ weight }} UNIT{{ "S" if weight > 1 }}
{{ core.fet("Mh" ~ side ~ bit, "nfet", "source_" ~ side ~ bit, select, "VSS", foot) }}
{%- for unit in range(weight) %}
{{ core.fet("Ms" ~ side ~ bit ~ "_" ~ unit, "nfet", "foot_" ~ side ~ bit, "BIAS", "source_" ~ side ~ bit, s.dac_sink.nfet) }}
{%- endfor %}
{{ core.fet("Mb" ~ side ~ bit, "nfet", "cascode_" ~ side ~ bit, "TRIM" ~ bit, "foot_" ~ side ~ bit, foot) }}
{{ core.fet("Mc" ~ side ~ bit, "nfet", drain, "BIAS", "cascode_" ~ side ~ bit, cascode) }}
{%- endfor %}
{%- endmacro -%}
* crivo_dac, rendered by crivo.netlist from crivo/templates/crivo_dac.spice.j2
* and {{ design_name }}; edit those, not this file
.subckt crivo_dac VDD VSS PRE_MINUS PRE_PLUS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIAS

* HALF SELECT
* TRIM4 high enables the half on pre_minus, low the half on pre_plus. The
* magnitude bit switches each branch above its sinks, and the half select
* below them, at the sinks' sources. Both are static, so the units run
* through the reset phase too and their inner nodes are settled when clk1
* rises. The half select sits where no node moves, because the select
* inverter draws from VDD. Above the sinks, its gates followed the units'
* inner nodes as they emptied after a decision, and drew up to 220 nA from
* VDD 5 ns after clk2.
{{ core.inverter("Mhs", "TRIM4", "select_plus", s.dac_select) }}
{{ half("minus", "PRE_MINUS", "TRIM4") }}
{{ half("plus", "PRE_PLUS", "select_plus") }}
.ends crivo_dac
