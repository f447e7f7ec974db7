# A DNL that is a number but not the one of the currents beside it
file = "extracted/spec/array/tt/run.log"
replace = ["outp_dnl_lsb = 1.4761962708e-03", "outp_dnl_lsb = 1.4761962708e-04"]
says = "outp_dnl_lsb = 0.00014762 disagrees with its currents"
