* An instance of a subcircuit that does not exist: ngspice exits with status 1
X1 a 0 no_such_cell
R1 a 0 1k
