# No input units
path = "input_units"
value = 0
says = "input_units must be a whole number of at least 1, not 0"
