# Phase ramp: setup missed at the slow library corner

The second flow run with the phase logic (`signoff sim signoff/lane.toml flow --out build/work/rtl/flow2`, OpenROAD flow on the RTL) routed cleanly but missed setup at the slow corner by 0.417 ns, on `u_ph_ramp.ph[0]` to `u_ph_ramp.ph[3]` in clk_187 (5.333 ns).

Cause: each cycle the first ramp worked out the distance to its goal (a 7-bit subtraction), decided the direction and whether one step was left, and then added or subtracted two, all between two clk_187 edges. At the slow library corner the two carry chains took 4.5 ns after a clock-to-Q of 0.86 ns.

Fix (rtl/ph_ramp.sv): the ramp keeps the distance in a register. A new goal costs one cycle without a step, in which the distance is worked out from the goal and the code. In every other cycle the step is decided from the registered distance, and the code and the distance both move by that step, each through one short incrementer. A move of d codes now ends d/2 cycles (rounded up) after two cycles for the goal register and the distance, which the sequencer's wait of one word per four codes plus one word still covers before its settle words. The logic bench gives the same training, codes and times as before the change. The last flow run (`signoff sim signoff/lane.toml flow --out build/work/rtl/flow4`) met setup at the slow corner with 0.523 ns of slack.
