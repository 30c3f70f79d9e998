# DAC threshold step spread over corners

With plain unit-device current sinks, the simulated threshold step of the trim DAC varied by 1.70 times and the h1 DAC by 1.84 times from ff_m40C_1v89 to ss_100C_1v71 (slicer_threshold). The step and range budgets leave room for 1.41 and 1.55 times, so no unit current met both at every corner.

Cause: the DAC current flows on through regeneration, so the threshold step follows the latch's own gain, which falls at hot and slow corners, while the sink current barely moves.

Fix: each sink runs behind an lvt cascode at about 60 mV of drain voltage, where its current falls with temperature as the latch gain does, and the trim DAC dumps part of its current to vdd. The spread is now 1.07 (trim) and 1.28 (h1) times, and every corner meets its step and range.
