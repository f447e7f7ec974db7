# A 1 um gap across the right side of the guard ring, through every layer of the ring
base = "even_6"
edit = "ring_gap"
verdict = "fail"
fails = ["guard ring"]
