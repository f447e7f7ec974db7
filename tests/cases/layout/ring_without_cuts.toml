# The guard ring with every licon and mcon removed
base = "even_6"
edit = "ring_without_cuts"
verdict = "fail"
fails = ["guard ring"]
