* {{ name }}: digitally programmable fully differential OTA ({{ kit.name }})
* written by paltrim netlist from {{ source }}; change the design file and size again, not this file
{%- if array_cell %}
* The mirrors' units, switches and inverters are an instance of the drawn cell mirror_array, so that a bench
* that runs this subcircuit under signoff gets the array's extraction; the schematic definition below serves
* a bench run outside signoff
{%- endif %}
{%- from "macros.j2" import mos with context %}
{%- include "subcircuits.j2" %}
{%- if array_cell %}

{% include "mirror_array_subckt.j2" %}
{%- endif %}

.subckt {{ name }} VDD VSS INP INN OUTP OUTN VCM VCTRL IBIAS B0 B1 B2 B3 B4

* bias: IBIAS is sunk from the cell through a PMOS diode
{{- mos("MPB", "IBIAS", "IBIAS", "VDD", "VDD", "bias_p") }}
{{- mos("MPN", "vbn", "IBIAS", "VDD", "VDD", "bias_copy_p") }}
{{- mos("MNB", "vbn", "vbn", "VSS", "VSS", "bias_n") }}

* cascode biases of the NMOS units and of the PMOS output sources
{{- mos("MPC", "vcasc", "IBIAS", "VDD", "VDD", "cascode_source") }}
{{- mos("MNC", "vcasc", "vcasc", "cascode_foot", "VSS", "cascode_diode") }}
{{- mos("MNC2", "cascode_foot", "vcasc", "VSS", "VSS", "cascode_foot") }}
{%- if "top_cascode" in devices %}
{{- mos("MPC2", "vcasc_top", "IBIAS", "VDD", "VDD", "top_cascode_source") }}
{{- mos("MNC3", "vcasc_top", "vcasc_top", "top_foot", "VSS", "top_cascode_diode") }}
{{- mos("MNC4", "top_foot", "vcasc_top", "VSS", "VSS", "top_cascode_foot") }}
{%- endif %}
{{- mos("MNCP", "vcascp", "vbn", "VSS", "VSS", "pcascode_sink") }}
{{- mos("MPCP", "vcascp", "vcascp", "VDD", "VDD", "pcascode_diode") }}

* The buffer devices take their gate from a copy of the cascode bias, because switching a group on charges its
* cascode-gate line from vcasc, and a sag on the buffers' gates drives both mirror nodes up and the outputs to VSS.
{{- mos("MPCB", "vcasc_buffer", "IBIAS", "VDD", "VDD", "cascode_source") }}
{{- mos("MNCB", "vcasc_buffer", "vcasc_buffer", "buffer_foot", "VSS", "cascode_diode") }}
{{- mos("MNCB2", "buffer_foot", "vcasc_buffer", "VSS", "VSS", "cascode_foot") }}

* tail of the quad, a fixed share of IBIAS
{{- mos("MPT", "tail", "IBIAS", "VDD", "VDD", "tail") }}

* Vctrl steering: the VCTRL side of the pair sets the extra follower current
{{- mos("MNS", "steer", "vbn", "VSS", "VSS", "steer_tail") }}
{{- mos("MSA", "steer_a", "VCTRL", "steer", "VSS", "steer_pair") }}
{{- mos("MSB", "VDD", "VCM", "steer", "VSS", "steer_pair") }}
{{- mos("MPV", "steer_a", "steer_a", "VDD", "VDD", "steer_diode_p") }}
{{- mos("MPV2", "vbv", "steer_a", "VDD", "VDD", "steer_diode_p") }}
{{- mos("MNV", "vbv", "vbv", "VSS", "VSS", "steer_diode_n") }}

* level shifters: Vb is the difference of the followers' gate-source voltages
{{- mos("MF1", "VDD", "INP", "g1", "VSS", "follower") }}
{{- mos("MF3", "VDD", "INP", "g3", "VSS", "follower") }}
{{- mos("MF2", "VDD", "INN", "g2", "VSS", "follower") }}
{{- mos("MF4", "VDD", "INN", "g4", "VSS", "follower") }}
{%- for node in ("g1", "g2", "g3", "g4") %}
{{- mos("MFS" ~ node[1], node, "vbn", "VSS", "VSS", "follower_sink") }}
{%- endfor %}
{{- mos("MFV1", "g1", "vbv", "VSS", "VSS", "steer_sink") }}
{{- mos("MFV2", "g2", "vbv", "VSS", "VSS", "steer_sink") }}
{%- if "shifter_floor" in devices %}

* A fixed floor current in the M1 and M2 shifters, a share of their own sink's, holds Vb at the low
* Vctrl point to the log of a current ratio, where the steered current's tail would spread it with temperature
{{- mos("MFF1", "g1", "vbn", "VSS", "VSS", "shifter_floor") }}
{{- mos("MFF2", "g2", "vbn", "VSS", "VSS", "shifter_floor") }}
{%- endif %}

* Off copies of the steered and floor sinks load g3 and g4 as the sinks load g1 and g2. At the low Vctrl
* point gm is a small difference of the M1 and M3 paths, so unequal gate loads there set the gm bandwidth.
{{- mos("MFD3", "g3", "VSS", "VSS", "VSS", "steer_sink") }}
{{- mos("MFD4", "g4", "VSS", "VSS", "VSS", "steer_sink") }}
{%- if "shifter_floor" in devices %}
{{- mos("MFE3", "g3", "VSS", "VSS", "VSS", "shifter_floor") }}
{{- mos("MFE4", "g4", "VSS", "VSS", "VSS", "shifter_floor") }}
{%- endif %}

* cross-coupled quad, n-well on its own source node
{{- mos("M1", "d1", "g1", "tail", "tail", "quad") }}
{{- mos("M2", "d2", "g2", "tail", "tail", "quad") }}
{{- mos("M3", "d2", "g3", "tail", "tail", "quad") }}
{{- mos("M4", "d1", "g4", "tail", "tail", "quad") }}
{%- if "clamp_bypass" in devices %}

* Tail clamp: a copy of the tail device feeds clamp_q, and a diode takes clamp_share of its current, so clamp_q sits
* where the tail device keeps that share. When a high input common mode lifts the tail node to clamp_q, the bypass
* pair carries the tail current into d1 and d2 alike, so that the mirror nodes, the units and the sources' bias hold
{{- mos("MPQ", "clamp_q", "IBIAS", "VDD", "VDD", "clamp_source") }}
{{- mos("MPXD", "clamp_gate", "clamp_gate", "clamp_q", "clamp_q", "clamp_diode") }}
{{- mos("MNXS", "clamp_gate", "vbn", "VSS", "VSS", "clamp_sink") }}
{{- mos("MPX1", "d1", "clamp_gate", "tail", "tail", "clamp_bypass") }}
{{- mos("MPX2", "d2", "clamp_gate", "tail", "tail", "clamp_bypass") }}
{%- endif %}
{%- for side in ("1", "2") %}
{%- if array_cell %}

* buffer loop of mirror G{{ side }}, which holds a{{ side }}, and Cc; its units are in the array
{%- else %}

* mirror G{{ side }}: {{ input_units }} input units, the buffer loop that holds a{{ side }}, and Cc
{%- include "mirror_inputs.j2" %}
{%- endif %}
{{- mos("M5c" ~ side, "a" ~ side, "vcasc_buffer", "d" ~ side, "VSS", "buffer") }}
{{- mos("M5d" ~ side, "a" ~ side, "IBIAS", "VDD", "VDD", "buffer_source") }}
XCc{{ side }} a{{ side }} VSS {{ kit.devices.mim }} w={{ kit.size(compensation.w) }} l={{ kit.size(compensation.l) }}

{%- if not array_cell %}
{%- include "mirror_groups.j2" %}
{%- endif %}
{%- endfor %}
{%- if array_cell %}

* both mirrors' units, group switches, second cascodes and code inverters
Xarray {{ array_ports | join(" ") }} mirror_array
{%- else %}
{%- include "mirror_inverters.j2" %}
{%- endif %}

* PMOS bias from replica units on both mirror nodes, so that it follows the unit current
{%- for replica in range(replica_units) %}
{%- set suffix = "" if replica_units == 1 else "_" ~ replica %}
Xrep1{{ suffix }} a1 vcasc pbias VSS unit_stage
Xrep2{{ suffix }} a2 vcasc pbias VSS unit_stage
{%- endfor %}
{{- mos("MPR", "pbias", "pbias", "VDD", "VDD", "source_diode") }}

* A copy of the buffers' share of the replicas' current feeds pbias, so that the sources follow the quad's
* share alone and turn off when a high input common mode starves the quad's tail
{{- mos("MPF", "pbias", "IBIAS", "VDD", "VDD", "replica_offset") }}
{%- for side in ("1", "2") %}

* PMOS output sources of {{ "OUTP" if side == "1" else "OUTN" }} in groups of 1, 2, 4, 8 and 16 units; the CMFB trims a share of each
{%- for group in groups %}
{{- mos("MPM" ~ side ~ "_" ~ group.bit, "ps" ~ side ~ "_" ~ group.bit, "pbias", "VDD", "VDD", "source_main_" ~ group.bit) }}
{{- mos("MPT" ~ side ~ "_" ~ group.bit, "ps" ~ side ~ "_" ~ group.bit, "cmfb", "VDD", "VDD", "source_trim_" ~ group.bit) }}
{{- mos("MPK" ~ side ~ "_" ~ group.bit, "OUTP" if side == "1" else "OUTN", "pcg" ~ side ~ "_" ~ group.bit, "ps" ~ side ~ "_" ~ group.bit, "VDD", "source_cascode_" ~ group.bit) }}
{{- mos("MPS" ~ side ~ "_" ~ group.bit, "pcg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit, "vcascp", "VSS", "switch") }}
{{- mos("MPU" ~ side ~ "_" ~ group.bit, "pcg" ~ side ~ "_" ~ group.bit, "B" ~ group.bit, "VDD", "VDD", "pull_up") }}
{%- endfor %}
{%- endfor %}

{%- set sense_pair = "cmfb_sense_pair" if "cmfb_sense_pair" in devices else "cmfb_pair" %}
{%- set sense_load = "cmfb_sense_load" if "cmfb_sense_load" in devices else "cmfb_load" %}
{%- if "cmfb_sense_pair" in devices %}

* CMFB: two pairs compare OUTP and OUTN with VCM on diode loads, and the VCM side drives the trim devices. The output
* side of each pair is the wider and takes most of its tail at rest, and a sink makes up the VCM side's load, so that
* outputs apart at the rails, which steer each pair wholly, read as a low common mode.
{%- else %}

* CMFB: two pairs compare OUTP and OUTN with VCM on equal diode loads, and the VCM side drives the trim devices
{%- endif %}
{{- mos("MCT1", "ct1", "vbn", "VSS", "VSS", "cmfb_tail") }}
{{- mos("MCT2", "ct2", "vbn", "VSS", "VSS", "cmfb_tail") }}
{{- mos("MC1", "sense", "OUTP", "ct1", "VSS", sense_pair) }}
{{- mos("MC2", "cmfb", "VCM", "ct1", "VSS", "cmfb_pair") }}
{{- mos("MC3", "sense", "OUTN", "ct2", "VSS", sense_pair) }}
{{- mos("MC4", "cmfb", "VCM", "ct2", "VSS", "cmfb_pair") }}
{{- mos("MCL1", "sense", "sense", "VDD", "VDD", sense_load) }}
{{- mos("MCL2", "cmfb", "cmfb", "VDD", "VDD", "cmfb_load") }}
{%- if "cmfb_sink" in devices %}
{{- mos("MCS", "cmfb", "vbn", "VSS", "VSS", "cmfb_sink") }}
{%- endif %}
.ends {{ name }}
