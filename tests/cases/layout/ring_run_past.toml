# Six licons removed from the middle of the ring's bottom side, a run of 2.21 um without licon
base = "even_6"
edit = "drop_ring_cuts"
layer = "licon"
side = "bottom"
count = 6
verdict = "fail"
fails = ["guard ring"]
