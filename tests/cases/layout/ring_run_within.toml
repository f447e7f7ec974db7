# Five mcons removed from the middle of the ring's bottom side, a run of 1.99 um without mcon
base = "even_6"
edit = "drop_ring_cuts"
layer = "mcon"
side = "bottom"
count = 5
verdict = "pass"
fails = []
