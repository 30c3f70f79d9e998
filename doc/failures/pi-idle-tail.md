# First unit into an idle pair

After the decode was sped up, the pi bench at tt_27C_1v80 (schematic) still gave a step near zero at code 0 to 1 and 32 to 33, followed by a step of about two, and the step from code 127 back to 0 was 8 steps short.

Cause: a pair that the code leaves without units has its tail pulled up to a threshold below the higher input, about 1.2 V, together with its bus and the row nodes on that bus. The first unit (49 uA) needs most of a nanosecond to pull that capacitance back down.

Fix: a keeper unit sits on every pair tail. The plus and minus pairs of I and of Q carry equal keepers and cancel at the output, so they add only common mode and 0.35 mW. The first steps of the second and third quadrants are now 1.2 and 1.1 steps at tt. The sweep's own first step (code 0 to 1, after code 0 has been held through the warm-up) is still zero and the last quadrant's first step 0.35, and the remaining steps are in the note on quadrant-dependent settling.
