# A width that is not its parts times the part width (7 parts of 6.8 um make 47.6 um)
path = "devices.source_main_4.w"
value = 50.0
says = "devices.source_main_4: w = 50 um is not its"
