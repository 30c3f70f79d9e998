# Far-end signal leaking through the CTLE in calibration

With the tails switched to the calibration pair, 800 mVppd PRBS7 on the pads still gave about 15 mV at the CTLE output (cal_residue, tt_27C_1v80), against 1 mV.

Cause: the signal pair's gate-source and gate-drain capacitance carried the pad signal to the outputs, through the shared degeneration node and directly to the drains.

Fix: the signal pair is cut off at both its sources and its drains (cascode switches on calb), and the calibration pair has its own source nodes. The residue is now 0.04 to 0.26 mV over the corners.
