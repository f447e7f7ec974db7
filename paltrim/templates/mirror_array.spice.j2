* mirror_array: units, group switches and second cascodes of both programmable mirrors ({{ kit.name }})
* written by paltrim netlist from {{ source }}; change the design file and size again, not this file
{%- include "subcircuits.j2" %}

.subckt mirror_array {{ ports | join(" ") }}
{%- for side in ("1", "2") %}

* input units of G{{ side }}, whose drains are the mirror input d{{ side }}
{%- include "mirror_inputs.j2" %}
{%- include "mirror_groups.j2" %}
{%- endfor %}
{%- include "mirror_inverters.j2" %}
.ends mirror_array
