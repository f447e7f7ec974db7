# The dummy at row 0 column 3 of the grid removed
base = "even_6"
edit = "remove_dummy"
row = 0
column = 3
verdict = "fail"
fails = ["dummy ring"]
