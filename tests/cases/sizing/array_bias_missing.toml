# The top cascode bias that the mirror array bench reads, taken out
path = "vcasc_top"
delete = true
says = "vcasc_top is missing"
