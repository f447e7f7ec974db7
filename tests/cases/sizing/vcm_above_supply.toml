# A common-mode voltage above the kit's supply
path = "vcm"
value = 5.0
says = "vcm must be above 0 and at most"
