# A figure printed twice, as by a deck that ran its loop again
file = "schematic/spec/array/tt/run.log"
replace = ["outp_ratio_c3 = ", "outp_ua_c3 = 4.9419115006e+00\noutp_ratio_c3 = "]
says = "outp_ua_c3 is printed twice"
