# A device type that the netlist does not know
path = "devices.tail.type"
value = "jfet"
says = "devices.tail.type must be nmos or pmos, not 'jfet'"
