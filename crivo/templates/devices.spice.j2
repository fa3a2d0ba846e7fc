{%- macro fet(name, kind, drain, gate, source, size) -%}
{%- set bulk = "VSS" if kind == "nfet" else "VDD" -%}
{%- for finger in range(size.fingers) %}
X{{ name }}{% if size.fingers > 1 %}_{{ finger }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ bulk }} sky130_fd_pr__{{ kind }}_g5v0d10v5 w={{ "%.3f" | format(size.width) }} l={{ "%.3f" | format(size.length) }}
{%- endfor %}
{%- endmacro -%}
{%- macro inverter(name, input, output, sizes) -%}
{{ fet(name ~ "n", "nfet", output, input, "VSS", sizes.nfet) }}
{{ fet(name ~ "p", "pfet", output, input, "VDD", sizes.pfet) }}
{%- endmacro -%}
