# The generator's own placement of 15 rows and 6 columns for three input units a mirror
input_units = 3
grid = [
    "1B4 2B4 1B3 2B4 1B4 ---",
    "--- 2B3 1B4 2B4 1B4 2B4",
    "1B2 2B2 1B3 2B3 1B4 2B4",
    "--- 2B4 1B4 2B4 1B4 ---",
    "--- 2B3 1B3 2B2 1B2 2B3",
    "--- 2B4 1B4 --- 1B3 ---",
    "--- 2B1 1B1 2in 1in ---",
    "--- 2in 1B0 2B0 1in ---",
    "--- 2in 1in 2B1 1B1 ---",
    "--- 2B3 --- 2B4 1B4 ---",
    "1B3 2B2 1B2 2B3 1B3 ---",
    "--- 2B4 1B4 2B4 1B4 ---",
    "1B4 2B4 1B3 2B3 1B2 2B2",
    "1B4 2B4 1B4 2B4 1B3 ---",
    "--- 2B4 1B4 2B3 1B4 2B4",
]
verdict = "pass"
fails = []
