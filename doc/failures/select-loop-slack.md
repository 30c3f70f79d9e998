# Select-loop slack short at the slow hot corner

The first run of the loop bench at ss_100C_1v71 gave 29.3 ps of select-loop slack against the 30 ps row (schematic). At the worst bit (UI 27, odd half) the selected slicer reached 80 % of its swing 216 ps after its TG close, the mux output reached 80 % of its swing at 291 ps, and the retiming latch's TG closes at 333 ps with a setup of 12.5 ps from that level.

Cause: the mux output settles slowly behind the slicer. It reached its settled level 75 ps after the selected slicer did, while the mux's data delay at the zero crossing is 36 ps (mux_delay), so the tail of the mux edge, set by its 800 ohm loads at this corner, used up the slack. The slicer's clock-to-Q at 10 mV, 156 ps against a 120 ps budget, leaves no room for it.

Attempts, loop bench at ss_100C_1v71 on the schematic (`signoff sim signoff/lane.toml loop --corner ss_100C_1v71`, the variants in a scratch copy of the cells):

| Change | Mux output settled (ps) | Setup (ps) | Slack (ps) |
|---|---|---|---|
| none | 291.5 | 12.5 | 29.3 |
| ck2cml tail 22 to 33 units, its three resistors at 2/3 | 279.3 | 12.5 | 41.5 |
| sel_mux tail 12 to 18 units, loads at 2/3 of their resistance | 258.4 | 19.3 | 55.6 |

Fix: the sel_mux change, because it gains the most and leaves the TG lead and every slicer figure as they were. The loop bench now gives 54.6 ps at ss_100C_1v71 and 90.7 ps at ss_m40C_1v71. The mux data delay falls from 35.7 to 24.6 ps at ss_100C_1v71 (mux_delay). At ss_m40C_1v71 the larger tail runs short of headroom (about 0.09 V across it), so the swing there falls from 332 to 295 mV, which the retiming latch still resolves. The two muxes draw about 0.6 mA more from vddl.
