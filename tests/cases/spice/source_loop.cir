* Two voltage sources in parallel: every method fails, and the transient operating
* point ends in a timestep error that the log shows on an Error line
V1 a 0 1
V2 a 0 1
R1 a 0 1k
