{%- import "devices.spice.j2" as core -%}
* crivo_ref, rendered by crivo.netlist from crivo/templates/crivo_ref.spice.j2
* and {{ design_name }}; edit those, not this file
.subckt crivo_ref VDD VSS IREF

* LOOP
* The source device is the diode's unit repeated, and the resistor under it
* sets the current. The mirror copies the source branch's current into the
* diode.
{{ core.fet("Md", "nfet", "gate_n", "gate_n", "VSS", s.reference_diode.nfet) }}
{{ core.fet("Ms", "nfet", "gate_p", "gate_n", "source", s.reference_source.nfet) }}
XR source VSS VSS sky130_fd_pr__res_xhigh_po w={{ "%.3f" | format(s.reference_resistor.resistor.width) }} l={{ "%.3f" | format(s.reference_resistor.resistor.length) }}
{{ core.fet("Mm", "pfet", "gate_p", "gate_p", "VDD", s.reference_mirror.pfet) }}
{{ core.fet("Mf", "pfet", "gate_n", "gate_p", "VDD", s.reference_mirror.pfet) }}

* OUTPUT, SOURCING IREF
{{ core.fet("Mo", "pfet", "IREF", "gate_p", "VDD", s.reference_output.pfet) }}

* START-UP
* The capacitor lifts the start-up node with the supply ramp, and the
* injector pulls the mirror's gates down until the loop conducts. Then the
* sense device holds the node at VSS, and no branch of the start-up carries
* more than leakage.
{{ core.fet("Mc", "pfet", "VDD", "startup", "VDD", s.startup_capacitor.pfet) }}
{{ core.fet("Mi", "nfet", "gate_p", "startup", "VSS", s.startup_injector.nfet) }}
{{ core.fet("Mn", "nfet", "startup", "gate_n", "VSS", s.startup_sense.nfet) }}
.ends crivo_ref
