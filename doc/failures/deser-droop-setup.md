# Deserialiser misses falling bits under the latch-supply droop

Run: `signoff sim signoff/lane.toml lane --corner ss_m40C_1v71` (DFE halves extracted, other blocks schematic) on the circuits of edbe531, once the lane bench carried the neighbour's seven 30 mA steps (vddl 62.8 mV low at the die), with the retiming outputs, cml2cmos outputs and deserialiser clocks saved for a probe of the timing.

What was seen: 7 errors in 192 bits at ss_m40C_1v71 and none at the other three corners. The slicers and retiming latches decided every bit right. The errors came from the deserialiser's first samplers. From the retiming output's crossing to the cml2cmos output at vdd/2 took 164 to 208 ps between the steps and up to 342 ps under the droop, and the data then reached the samplers (after two inverters) as little as 16 ps before the sampling edge. The TSPC sampler needs more than 100 ps there for falling data. The hold side of the same window was 429 ps or more. At tt_27C_1v80 and ff_m40C_1v89 the converter's delay hardly moved with the droop.

Cause: the followers at the converter's input had their bodies on vss, and at ss_m40C_1v71 the body effect took 0.78 V. When the retiming output crossed (about 1.48 V, still well below its final level) both pair gates sat at 0.70 to 0.76 V, so the tail had no headroom and the pair conducted only once the input had nearly settled. The droop lowers that final level, so the delay grew with it. Before this run no lane run carried the step, and the cml2cmos bench drove the converter with fast edges, where the same droop cost only 24 ps.

Fix: each follower sits in its own p-well over deep n-well with its body on its source, which raises the pair's gates by about 0.2 V. The two data delay inverters in front of each sampler were removed, because the measured windows had their wide side on the hold side at every corner. With the body on its source a two-unit follower tail shifted the input so little at tt and ff that the pair's input device ran in triode on the falling output (134 ps at tt in the cml2cmos bench), so the tails went to three units (110 ps). With these changes the lane makes no error at any corner under the steps, and the least setup at the samplers is 182 ps at ss_m40C_1v71 against the 112.5 ps that the sampler bench finds for falling data there (deser_setup_ps in the clean CI run of a75ec33). The followers alone left 2 errors at ss_m40C_1v71 in a replay of the recorded retiming outputs into cml2cmos and the deserialiser, with 113 ps of least setup.
