* The same exponential with both stepping methods off: ngspice falls back to a
* transient operating point at once, prints a wrong 8.9 V and exits with status 0
.options gminsteps=0 srcsteps=0
V1 a 0 10
R1 a n 1
B1 n 0 I=1e-15*(exp(v(n)/0.001)-1)
