# G1 B2 at 0.75 pitch and G1 B3 at 0.5 pitch from the centre
input_units = 3
grid = [
    "1B4 2B4 1B3 2B4 1B4 ---",
    "--- 2B3 1B4 2B4 1B4 2B4",
    "--- 2B2 1B3 2B3 1B4 2B4",
    "--- 2B4 1B4 2B4 1B4 ---",
    "--- 2B3 1B3 2B2 1B2 2B3",
    "1B2 2B4 1B4 --- 1B3 ---",
    "--- 2B1 1B1 2in 1in ---",
    "--- 2in 1B0 2B0 1in ---",
    "--- 2in 1in 2B1 1B1 ---",
    "--- 2B3 --- 2B4 1B4 ---",
    "--- 2B2 1B2 2B3 1B3 ---",
    "--- 2B4 1B4 2B4 1B4 ---",
    "1B4 2B4 1B3 2B3 1B2 2B2",
    "1B4 2B4 1B4 2B4 1B3 ---",
    "1B3 2B4 1B4 2B3 1B4 2B4",
]
verdict = "fail"
fails = ["G1 B2", "G1 B3", "G1 and G2 B2"]
