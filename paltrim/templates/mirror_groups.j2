{%- from "macros.j2" import mos with context %}

* output stages of G{{ side }} in groups of 1, 2, 4, 8 and 16, switched on their cascode gates. An off group's second
* cascode is switched off too, and its source is pulled up to VDD, so that its gate stands about 0.6 V below the output
* and the off units' leakage comes from VDD. With its source left to the off units, it leaked 10 nA a device into
* each output at ff_hot on SG13G2.
{%- for group in groups %}
{{- mos("MS" ~ side ~ "_" ~ group.bit, "cg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit, "vcasc", "VSS", "switch") }}
{{- mos("MD" ~ side ~ "_" ~ group.bit, "cg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit ~ "_n", "VSS", "VSS", "discharge") }}
{%- set output = "OUTP" if side == "1" else "OUTN" %}
{%- set drain = ("og" ~ side ~ "_" ~ group.bit) if "top_cascode" in devices else output %}
{%- for stage in range(group.stages) %}
X{{ side }}_{{ group.bit }}_{{ stage }} a{{ side }} cg{{ side }}_{{ group.bit }} {{ drain }} VSS unit_stage
{%- endfor %}
{%- if "top_cascode" in devices %}
{{- mos("MUC" ~ side ~ "_" ~ group.bit, output, "tg" ~ side ~ "_" ~ group.bit, drain, "VSS", "top_cascode_" ~ group.bit) }}
{{- mos("MTS" ~ side ~ "_" ~ group.bit, "tg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit ~ "_n", "vcasc_top", "VDD", "top_switch") }}
{{- mos("MTD" ~ side ~ "_" ~ group.bit, "tg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit ~ "_n", "VSS", "VSS", "discharge") }}
{{- mos("MOU" ~ side ~ "_" ~ group.bit, drain, "B" ~ group.bit, "VDD", "VDD", "pull_up") }}
{%- endif %}
{%- endfor %}