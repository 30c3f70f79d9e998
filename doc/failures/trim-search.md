# Trim search result and where it was written

Both findings come from ordinary training with the words generator in the loop (cocotb on Icarus, no transistors) on the hand-made front-end records in tests/cases, run over four seeds at each corner.

At ff_m40C_1v89 (seeds 51 and 52) trim_oa ended at 13 against an ideal of 14.04, just over one step. The threshold at code 14 was 0.1 mV below the shorted input, so its share of ones was 0.544, and over 512 bits the count fell below one half in both runs. The plain binary search then keeps code 13, whose threshold is a whole step away.

Fix: after the search the calibration also counts at the code above the result when that code was not tried, and keeps whichever of the two has its share of ones nearer one half. That costs one more trial for about half the slicers and leaves each trim within about half a step of ideal.

The first run with that fix showed trim_eb at 18 against 16.98 (ss_m40C_1v71, seed 51). The final write of each slicer's trim left the calibration on the same clock edge as its slicer index moved to the next slicer, so the sequencer wrote the result into the next slicer's trim, and ea, eb and oa kept the code of their last trial. Before the nearest-code step the last trial was the result or the code above it, both within one step of ideal, which is why the known-offset case could not see it.

Fix: every trim write now carries its own slicer index. The logic bench also checks in the ordinary and known-offset cases that every trim is the code nearest its ideal, within 0.6 step. The same four seeds at every corner, and six seeds of six further front ends, then met both checks.
