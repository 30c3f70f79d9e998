# Shift DAC code changes disturbing the bias and settling slowly

The first shift DAC hung about 20 pF of unit gates on vbn and switched each bit at its units' sources, leaving the unused sign's rail floating. In a transient code sweep (shift_dac, tt_27C_1v80) both CTLE outputs fell by about 0.5 V after the step from code 64 to 65 and took tens of ns to recover, and 27 ns after a change the shift still differed from its operating point value by up to 2.4 mV.

Cause: switching a rail moved the sources of hundreds of units at once, and their gate-source capacitance kicked vbn, which feeds every tail through a 20 ns filter. A floating rail also charged only through the subthreshold current of its own units, so those units kept leaking into the outputs long after a change.

Fix: the banks have their own gate line, fed by a 200 uA mirror from vbn that is cut at code 64, and each bit switches its units' gates between that line and vss while their sources stay at vss. No node floats and vbn sees only the mirror. The bit gates first passed the 0.85 V line through a regular transmission gate, which at ss_m40C_1v71 barely conducts and left a 20 ns tail after every carry, so each is now an lvt NMOS sized to its bit. Between 36 and 57 ns after any code change slp - sln now moves by at most 0.06 mV at every corner (shift_dac, shift_settle_mv).
