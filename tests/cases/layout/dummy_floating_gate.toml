# The dummy at row 16 column 5 of the grid without the tie of its M7a gate to the VSS rail
base = "even_6"
edit = "float_dummy_gate"
row = 16
column = 5
verdict = "fail"
fails = ["dummy ring"]
