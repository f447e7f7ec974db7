* A resistive divider that converges at once: v(out) is 0.25 V
V1 in 0 1
R1 in out 3k
R2 out 0 1k
