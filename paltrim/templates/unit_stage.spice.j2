* {{ name }}: unit output stage of the programmable mirror ({{ kit.name }})
* written by paltrim netlist from {{ design }}; change the design file and size again, not this file

.subckt {{ name }} GATE CASC OUT VSS
* mirror device M7a
XM7a shared GATE VSS VSS {{ kit.devices.nmos }} w={{ unit.mirror_w }} l={{ unit.mirror_l }}
* cascode M7b
XM7b OUT CASC shared VSS {{ kit.devices.nmos }} w={{ unit.cascode_w }} l={{ unit.cascode_l }}
.ends {{ name }}
