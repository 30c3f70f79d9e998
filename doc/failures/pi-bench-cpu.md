# Pi bench CPU time above its aim

Run: `signoff sim signoff/lane.toml pi --corner CORNER`, schematic, 10 ps largest step, on this machine with other benches running.

What was seen: 281, 249, 285 and 274 CPU s at tt, ss_100C, ss_m40C and ff, against the aim of about 120 s and the limit of 300 s. A 5 ps largest step took 338 CPU s at tt and moved no step by more than 0.04. The per-point cost is dominated by the pi's 313 devices and clk2cmos, and about half the points are forced by the breakpoints of the four bench clock sources and the seven code sources.

Fix so far: the weight decode went from one logic gate and inverter per unit to shared row and column terms with two switch levels (430 to 313 devices, with the keepers and line drivers added since), and the largest step is 10 ps. Default ngspice bypass halved the time but moved the pi current by 4%, so it is not used. The planted fault reruns the same bench at every corner, so the bench adds about 36 CPU minutes to CI.
