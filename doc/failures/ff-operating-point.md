# Operating point failing at ff_m40C_1v89

Benches holding the term, the CTLE and the shift DAC could not find an operating point at ff_m40C_1v89. Dynamic and true gmin stepping and source stepping all failed, and ngspice went on from a state with both CTLE outputs at vdd and 7 mA in the DAC, so a DC code sweep printed nonsense (a 345 mV common-mode change).

Cause: the front end has several nodes held only by reverse-biased junctions and MOS off-currents, which at the fast cold corner leave the Newton iteration without a usable conductance.

Fix: the shift_dac and dac_steps benches set `.options rshunt=1e12`, a 1 Tohm shunt on every node, which converges at every corner and changes no printed figure by a measurable amount. The shift_dac bench also steps its codes in a transient instead of a DC sweep, so each code starts from the last one's state.
