{%- macro mos(name, drain, gate, source, bulk, role) %}
{%- set device = devices[role] %}
{%- for instance, extra in kit.parallel_parts(name, device.parts) %}
X{{ instance }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ kit.devices[device.type] }} w={{ kit.size(device.part_w) }} l={{ kit.size(device.l) }}{{ extra }}
{%- endfor %}
{%- endmacro %}
