* mirror_array: units, group switches and second cascodes of both programmable mirrors ({{ kit.name }})
* written by paltrim netlist from {{ source }}; change the design file and size again, not this file
{%- include "subcircuits.j2" %}

{% include "mirror_array_subckt.j2" %}
