# The unit current that sets the mirror array bench's reference, given as text
path = "predicted.unit_current.nominal"
value = "1.6u"
says = "predicted.unit_current.nominal must be a number, not '1.6u'"
