# A predicted gm given as text
path = "predicted.gm.nominal.16"
value = "3.2u"
says = "predicted.gm.nominal.16 must be a number, not '3.2u'"
