# A run that the deck stopped on its own check
file = "schematic/spec/array/ss_cold/run.log"
replace = ["No. of Data Rows : 31", "Error: a mirror input misses its drain voltage by 0.0021 V"]
says = "the run stopped (Error: a mirror input misses its drain voltage"
