# A start voltage that the bench parameters read, given as nothing
path = "confirmation.operating_point.start.tail"
value = "none"
says = "confirmation.operating_point.start.tail must be a number, not 'none'"
