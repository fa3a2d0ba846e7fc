{%- import "crivo_core.spice.j2" as core with context -%}
{#- The replica's feet and cascode carry IREF at the units' current density -#}
{%- set units = s.bias_sink.nfet.width * s.bias_sink.nfet.fingers / s.dac_sink.nfet.width -%}
{%- set foot = {"width": s.dac_foot.nfet.width * units, "length": s.dac_foot.nfet.length, "fingers": 1} -%}
{%- set cascode = {"width": s.dac_cascode.nfet.width * units, "length": s.dac_cascode.nfet.length, "fingers": 1} -%}
* crivo_bias, rendered by crivo.netlist from crivo/templates/crivo_bias.spice.j2
* and {{ design_name }}; edit those, not this file
.subckt crivo_bias VDD VSS IREF VBN

* CASCODE GATE
* IREF is the cascode gate. A long nfet held on by VDD drops VBN below it
* by about one overdrive, in place of a resistor.
{{ core.fet("Mr", "nfet", "IREF", "VDD", "VBN", s.bias_drop.nfet) }}

* REPLICA OF {{ "%g" | format(units) }} DAC UNITS, DIODE THROUGH ITS CASCODE
{{ core.fet("Mcr", "nfet", "VBN", "IREF", "replica_cascode", cascode) }}
{{ core.fet("Mbr", "nfet", "replica_cascode", "VDD", "replica_foot", foot) }}
{{ core.fet("Mhr", "nfet", "replica_foot", "VDD", "replica_sink", foot) }}
{{ core.fet("Msr", "nfet", "replica_sink", "VBN", "VSS", s.bias_sink.nfet) }}

* DECOUPLING
* Gate capacitors hold the bias lines still while thirty cascode drains swing
* with the preamp drains
{{ core.fet("Mkc", "nfet", "VSS", "IREF", "VSS", s.bias_decoupling.nfet) }}
{{ core.fet("Mkb", "nfet", "VSS", "VBN", "VSS", s.bias_decoupling.nfet) }}
.ends crivo_bias
