{%- macro fet(name, kind, drain, gate, source, size, junctions=none) -%}
{%- set bulk = "VSS" if kind == "nfet" else "VDD" -%}
{%- for finger in range(size.fingers) %}
{%- set instance = "X" ~ name ~ ("_" ~ finger if size.fingers > 1 else "") %}
{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ kind }}_g5v0d10v5 w={{ "%.3f" | format(size.width) }} l={{ "%.3f" | format(size.length) }}
{%- if junctions and instance in junctions %}{{ junction_fields(junctions[instance]) }}{% endif %}
{%- endfor %}
{%- endmacro -%}
{%- macro junction_fields(junction) -%}
{{ " ad=%.6g as=%.6g pd=%.6g ps=%.6g" | format(junction.drain_area, junction.source_area, junction.drain_perimeter, junction.source_perimeter) }}
{%- endmacro -%}
{%- macro inverter(name, input, output, sizes, junctions=none) -%}
{{ fet(name ~ "n", "nfet", output, input, "VSS", sizes.nfet, junctions) }}
{{ fet(name ~ "p", "pfet", output, input, "VDD", sizes.pfet, junctions) }}
{%- endmacro -%}
