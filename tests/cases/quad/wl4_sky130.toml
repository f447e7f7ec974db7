# fixed SKY130 quad at W/L = 4, ideal gate drive and tail, no headroom budget
kit = "sky130"
width = 8.0
length = 2.0
tail = 8.0e-6
gate = 0.3
vb = 0.1
drain = 0.3
