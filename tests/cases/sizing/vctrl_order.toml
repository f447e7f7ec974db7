# A low Vctrl point above the nominal one
path = "vctrl.low"
value = 1.0
says = "vctrl must rise from low to nominal to high"
