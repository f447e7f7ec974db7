* A steep exponential defeats the plain Newton start and gmin stepping; source
* stepping then completes, so failed gmin stepping is the only fault in the log
V1 a 0 10
R1 a n 1
B1 n 0 I=1e-15*(exp(v(n)/0.001)-1)
