# Thirteen rows of 7 columns, G1 in the 4 even columns and G2 in the 3 odd ones
input_units = 3
grid = [
    "--- 2B4 --- 2B3 --- --- ---",
    "--- --- --- 2B3 --- 2B2 ---",
    "1B4 2B3 1B3 2B3 1B3 2B4 1B4",
    "1B3 2B2 1B4 --- 1B4 2B4 1B2",
    "1B2 2B4 1B4 2B4 1B4 2B4 1B3",
    "1B4 2B4 1in 2B1 1B1 2B4 1B4",
    "1B4 2in 1B0 2B0 1in 2in 1B4",
    "1B2 2B4 1B1 2in 1in 2B4 ---",
    "--- 2B4 --- 2B1 1B3 2B4 1B4",
    "1B3 2B4 1B4 2B2 1B4 2B3 1B3",
    "1B4 2B4 1B4 2B4 1B4 2B4 1B2",
    "--- 2B3 1B3 2B2 --- 2B3 ---",
    "--- --- --- 2B3 --- --- ---",
]
verdict = "fail"
fails = ["G1 and G2 B0"]
