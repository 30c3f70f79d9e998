# Shift DAC slowing front-end transients while off

At code 64 the shift DAC carries no current, yet it roughly tripled the CPU time of a transient holding the front end. We measured a 10 ns transient of the term, CTLE and one dfe_half (50 ohm sources with 30 ps edges, real-edged TG clocks, the lane's 5 ps step limit, schematic, one ngspice thread). At tt_27C_1v80 it took about 47 CPU s with the DAC on the CTLE outputs and 16 CPU s without it, because the DAC raised the Newton iterations from 17900 to 24100 and the rejected time points from 93 to 150. With its outputs on fixed voltages the same DAC needed only 9100 iterations, so the iterations came from its coupling to the moving outputs and not from the cell itself.

Cause: several internal nodes had no DC path at code 64 and sat where leakage put them.

- The sink node hung between the off banks and the two lvt output switches, whose drains swing with the outputs.
- The copy node hung on the copy switch, whose gate and drain were both at vdd, so it sat exactly at the edge of conduction.
- The level node hung on the level switch in the same way, fed from the follower that tracks the output.
- The source gate lines were held only by the weak pull-ups, against the output swing coupled through the sources' gate-drain capacitance.

Each of these turns a small output step into a stiff exponential correction, and Newton needs many steps to settle it.

Fix: at code 64 every switch on an output side is open, because the level switch now takes the same above-64 select as the sink's outp switch. Minimum-size devices tie the sink and level nodes to vss, the copy node to vdd and both source gate lines firmly to vdd. The copy node is tied at the gate line's level, so closing a copy switch shares no charge, and the sink node is tied close to where it floated before. Nothing on the CTLE outputs changed, every added device is off at any other code. The dac_steps figures are unchanged and the shift_dac figures moved by at most 0.07 mV at all four corners.

| deck, corner | without DAC | DAC before | DAC after |
|---|---|---|---|
| front end + one dfe_half, 10 ns, tt_27C_1v80 | 16 s, 17900 iterations | 47 s, 24100 | 19 s, 7900 |
| front end + one dfe_half, 10 ns, ff_m40C_1v89 | 9 s, 9600 | 26 s, 10000 | 20 s, 7800 |
| lane bench's transistor deck, first 16 ns, tt_27C_1v80 | 160 s, 12300 | 178 s, 12300 | 185 s, 12300 |
| lane bench's transistor deck, first 16 ns, ff_m40C_1v89 | 182 s, 13200 | 217 s, 14400 | 231 s, 13800 |

On this loaded machine the CPU time of identical runs varies by up to a third (the small-deck times are medians of three or more runs), while the iteration counts repeat exactly. What remains is the cost of evaluating the DAC's 134 transistors at every iteration, which is more than the rest of the small deck costs but about 15% of the whole lane.

Two partial fixes show how sensitive this is. Without the copy tie the small deck at ff_m40C_1v89 needed 17200 iterations. With the level node left untied, the transient at tt_27C_1v80 stopped with a time step too small on an unrelated node.
