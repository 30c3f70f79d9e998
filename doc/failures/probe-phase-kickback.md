# Lane codes from a probe at the wrong phase

At ss_m40C_1v71 the lane bench set h1 to code 0 from a probed first post-cursor of 0.3 mV, although the post-cursor at the chosen sampling phase was 7.2 mV.

Cause: the first probe ran with the bench clock at phase 0. The slicer TGs kick the CTLE output by an amount that follows the held sample, so the pulse response at the slicer input depends on where the clock samples it.

Fix: the lane script probes once to find the TG delay and the pulse peak, sets the phase, and probes again at that phase for the cursors that set the codes.
