# A part count that is not a whole number
path = "devices.tail.parts"
value = 2.5
says = "devices.tail.parts must be a whole number of at least 1, not 2.5"
