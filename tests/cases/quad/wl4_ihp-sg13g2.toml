# fixed SG13G2 quad at W/L = 4, ideal gate drive and tail, no headroom budget
kit = "ihp-sg13g2"
width = 4.0
length = 1.0
tail = 8.0e-6
gate = 0.2
vb = 0.1
drain = 0.2
