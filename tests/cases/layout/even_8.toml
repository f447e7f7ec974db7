# Ten rows of 8 columns
input_units = 3
grid = [
    "--- 2B3 1B2 2B2 1B4 2B4 1B3 ---",
    "--- 2B3 1B3 2B2 1B2 2B3 1B3 ---",
    "1B3 2B4 1B4 2B4 1B4 2B4 1B4 2B3",
    "1B4 2B4 --- 2in 1in 2B4 1B4 ---",
    "1B4 2B4 1B1 2B1 1B0 2in 1B4 2B4",
    "1B4 2B4 1in 2B0 1B1 2B1 1B4 2B4",
    "--- 2B4 1B4 2in 1in --- 1B4 2B4",
    "1B3 2B4 1B4 2B4 1B4 2B4 1B4 2B3",
    "--- 2B3 1B3 2B2 1B2 2B3 1B3 ---",
    "--- 2B3 1B4 2B4 1B2 2B2 1B3 ---",
]
verdict = "pass"
fails = []
