* {{ name }}: {{ columns }} x {{ rows }} unit output stages abutted on their pitch ({{ kit.name }})
* written by paltrim netlist from {{ design }}; change the design file and size again, not this file

.subckt {{ name }} {{ ports | join(" ") }}
{%- for row in range(rows) %}{% for column in range(columns) %}
Xstage_{{ row }}_{{ column }} GATE_{{ row }}_{{ column }} CASC_{{ row }}_{{ column }} OUT_{{ row }}_{{ column }} VSS unit_stage
{%- endfor %}{% endfor %}
.ends {{ name }}
