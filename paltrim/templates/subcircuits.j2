{%- from "macros.j2" import mos with context %}

.subckt unit_stage GATE CASC OUT VSS
{{- mos("M7a", "mid", "GATE", "VSS", "VSS", "unit_mirror") }}
{{- mos("M7b", "OUT", "CASC", "mid", "VSS", "unit_cascode") }}
.ends unit_stage

.subckt inverter A Y VDD VSS
{{- mos("MN", "Y", "A", "VSS", "VSS", "inverter_n") }}
{{- mos("MP", "Y", "A", "VDD", "VDD", "inverter_p") }}
.ends inverter