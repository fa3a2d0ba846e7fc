{%- import "crivo_core.spice.j2" as core with context -%}
{#- The replica's cascode carries IREF at the units' current density -#}
{%- set units = s.bias_sink.nfet.width * s.bias_sink.nfet.fingers / s.dac_sink.nfet.width -%}
{%- set cascode = {"width": s.dac_cascode.nfet.width * units, "length": s.dac_cascode.nfet.length, "fingers": 1} -%}
* crivo_bias, rendered by crivo.netlist from crivo/templates/crivo_bias.spice.j2
* and {{ design_name }}; edit those, not this file
.subckt crivo_bias VSS IREF

* REPLICA OF {{ "%g" | format(units) }} DAC UNITS
* A self-cascode. Sink and cascode share their gate at IREF, and the wider
* cascode holds the sink's drain a few hundred millivolts up, so that a unit
* keeps its current with its drain far below the precharge level. The cell
* has no VDD, so that IREF is its only current. The replica has no feet,
* whose drop in a unit is well under a millivolt.
{{ core.fet("Mcr", "nfet", "IREF", "IREF", "replica_sink", cascode) }}
{{ core.fet("Msr", "nfet", "replica_sink", "IREF", "VSS", s.bias_sink.nfet) }}

* DECOUPLING
* A gate capacitor holds the bias line still while thirty cascode drains
* swing with the preamp drains. With 70 fF the line moved by 0.19 V in every
* period.
{{ core.fet("Mk", "nfet", "VSS", "IREF", "VSS", s.bias_decoupling.nfet) }}
.ends crivo_bias
