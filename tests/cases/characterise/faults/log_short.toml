# The schematic log at tt ends halfway through the first mirror's codes
file = "schematic/spec/array/tt/run.log"
keep_lines = 40
says = "schematic/spec/array/tt/run.log: no figure outp_ua_c17 and "
