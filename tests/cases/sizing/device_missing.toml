# A role that the netlist always draws, taken out
path = "devices.follower"
delete = true
says = "devices.follower is missing"
