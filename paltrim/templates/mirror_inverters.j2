

* complements of the code bits
{%- for group in groups %}
XI{{ group.bit }} B{{ group.bit }} B{{ group.bit }}_n VDD VSS inverter
{%- endfor %}