.subckt mirror_array {{ array_ports | join(" ") }}
{%- for side in ("1", "2") %}

* input units of G{{ side }}, whose drains are the mirror input d{{ side }}
{%- include "mirror_inputs.j2" %}
{%- include "mirror_groups.j2" %}
{%- endfor %}
{%- include "mirror_inverters.j2" %}
.ends mirror_array