# The extracted run at tt simulated the schematic
file = "extracted/spec/array/tt/cells.spice"
drop = "C0 "
says = "the run at tt simulated the schematic, not the extracted"
