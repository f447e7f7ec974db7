* A node reached only through capacitors has no DC path. With both stepping methods
* switched off, the singular matrix is followed only by the transient operating point.
.options gminsteps=0 srcsteps=0
V1 a 0 1
C1 a f 1p
C2 f 0 1p
R1 a 0 1k
