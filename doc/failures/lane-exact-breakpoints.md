# Lane deck stopped by exact clock and data breakpoints

The first attempt at the lane transient's breakpoint pairs wrote the bench's quadrature clock period as 666.666667 ps and every transmitter PWL corner to 1e-6 ps, so that the I clock's corners and the transmitter's would coincide. On the 20 ns copy of the tt_27C_1v80 lane deck of the clean CI run of 991774d (plain ngspice, one thread), the run stopped at the first transmitter edge with `Timestep too small; time = 3e-09, timestep = 1.25e-23`. The pre-pi clock path deck with the same sources stopped in the same way.

Cause: the I clock's corner at 3000.000001 ps and the transmitter's at 3000.000000 ps were 1e-18 s apart, and ngspice cut its step below its smallest step there. We did not trace this further inside ngspice. With the old sources the pairs were 0.1 to 4 fs apart, which ngspice survived, but it restarted from a sub-fs step at each pair.

Fix: the lane deck sets `.options minbreak=10f`, so corners closer than 10 fs are merged into one breakpoint, and the transmitter PWL keeps its 1 fs corners. The clock period is written as 666.666667 ps, so the pairs stay within 1 fs of each other for the whole run instead of drifting apart by 0.03 fs a period.
