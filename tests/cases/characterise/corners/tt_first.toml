# The corners of the good pair, typical first
[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"
