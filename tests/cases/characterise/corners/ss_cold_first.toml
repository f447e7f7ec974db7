# The corners of the good pair, slow first
[[corner]]
name = "ss_cold"

[[corner]]
name = "tt"
