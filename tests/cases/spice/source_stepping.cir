* The same exponential with gmin stepping off and source stepping cut to two steps:
* source stepping fails, and the transient operating point settles on a wrong 8.9 V
.options itl1=20 gminsteps=0 srcsteps=2
V1 a 0 10
R1 a n 1
B1 n 0 I=1e-15*(exp(v(n)/0.001)-1)
