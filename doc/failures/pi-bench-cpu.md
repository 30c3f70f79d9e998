# Pi bench CPU time above its aim

Run: `signoff sim signoff/lane.toml pi --corner CORNER`, schematic, 10 ps largest step, on this machine with other benches running.

What was seen: 281, 249, 285 and 274 CPU s at tt, ss_100C, ss_m40C and ff, against the aim of about 120 s and the limit of 300 s. A 5 ps largest step took 338 CPU s at tt and moved no step by more than 0.04. The per-point cost is dominated by the pi's 313 devices and clk2cmos, and about half the points are forced by the breakpoints of the four bench clock sources and the seven code sources.

Fix so far: the weight decode went from one logic gate and inverter per unit to shared row and column terms with two switch levels (430 to 313 devices, with the keepers and line drivers added since), and the largest step is 10 ps. Default ngspice bypass halved the time but moved the pi current by 4%, so it is not used. The planted fault reruns the same bench at every corner, so the bench adds about 36 CPU minutes to CI.

With one code a period changed after the previous crossing, the bench adds four held codes of four periods each and shortens the warm-up from twelve periods to four. At tt_27C_1v80, in one batch of four runs, the deck took 286 CPU s with a twelve-period warm-up and a 10 ps largest step, 290 s with four periods and 10 ps, and 220 s with four periods and 15 ps. On a decode with a local inverter on both polarities of each bit, the 15 ps step moved dnl_lsb by 0.013 and inl_lsb by 0.033 steps (no code's step by more than 0.11 or its INL by more than 0.28). The four corners run side by side with another lane bench on the machine took 284, 270, 280 and 333 CPU s at tt, ss_100C, ss_m40C and ff, so the CPU time depends as much on the machine's load as on the deck, and the aim of 150 s is not met.

With one flop a unit (756 devices, then the c5 buffers) the bench took 406, 389, 400 and 482 CPU s at tt, ss_100C, ss_m40C and ff (`/usr/bin/time` around `signoff sim`, three other benches running), and 364 to 470 s of wall in the clean CI run of bc6b82b. Run with ngspice's `rusage` at tt it took 14543 time points at 3.8 Newton iterations a point, and device evaluation was 74% of the time. Tried and not kept, each at tt: saving only the nine vectors that the measurement reads (no change in time or figures), a 25 ps largest step (9% less CPU, inl_lsb moved by 0.04 steps), a 20 ps largest step (11% less, dnl_lsb moved by 0.02), a 45 ps `minbreak` (the same time points) and device bypass (13 to 20% less, but on one pi variant dck never rose at ss_m40C_1v71). The bench still misses its 300 s limit.
