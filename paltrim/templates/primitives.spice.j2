* {{ name }}: one of each layout primitive ({{ kit.name }})
* written by paltrim netlist; the sizes are those of paltrim/layout/sampler.py

.subckt {{ name }} {{ ports | join(" ") }}
* pfet in its n-well ring
XMP PD PG PS PB {{ kit.devices.pmos }} w={{ sizes.pmos[0] }} l={{ sizes.pmos[1] }}
* nfet in its substrate ring, drain lifted to met3
XMN ND NG NS NB {{ kit.devices.nmos }} w={{ sizes.nmos[0] }} l={{ sizes.nmos[1] }}
.ends {{ name }}
