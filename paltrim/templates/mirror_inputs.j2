{%- from "macros.j2" import mos with context %}
{%- for unit in range(input_units) %}
{{- mos("M5a" ~ side ~ "_" ~ unit, "d" ~ side, "a" ~ side, "VSS", "VSS", "unit_mirror") }}
{%- endfor %}