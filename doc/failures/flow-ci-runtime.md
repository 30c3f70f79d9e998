# Flow: run time on the critical path of CI

The flow bench is the last bench to start in CI, so its wall time adds to the whole CI time. In the clean CI run of 4f92d99 it took 972 s of wall time and 2064 CPU s, and CI took 50 minutes against its 30. On this machine with two to six other jobs (`python3 flow/run.py`, OpenROAD flow on the RTL, the settings of 4f92d99) it took 813 s and 1774 CPU s: global routing 130 s (73 s of it pin access), detailed routing 448 s, the other steps 235 s with the make in between.

Cause, from the step logs and the router's reports:

- The detailed router ripped up and routed every net in each of its first three passes (85, 86 and 58 s), started from 1725 violations and needed six passes. After its second pass, 218 of the 657 violations left sat in the 44 `a222oi_1` cells, about five a cell against at most one for any other cell, and 34 more in the 42 `a221oi_1` cells. Their inputs are packed so tightly on li1 that the router's access to them breaks the met1 spacing of its neighbours.
- Two nets broke the antenna rule after detailed routing. Their diodes have no access points, so the route after the repair computed the pin access of the whole block again (73 s) and routed again (61 s). A `detailed_route -no_pin_access` after the diodes are inserted aborts on a failed assertion in the router's pin access, which is why that hook routes with its own pin access.
- Every step wrote its metrics report (about 40 s over the floorplan, resizing, detailed placement and clock tree steps), the final report analysed IR drop on both supply nets, and `make finish` merged a GDS (7 s). No row reads any of these.

Fix (flow/config.mk, flow/antenna_margin.tcl, flow/corner_slack.tcl, flow/run.py): synthesis leaves out `a222oi_1` and `a221oi_1`, the antenna margin pass after global routing may insert diodes as well as jumpers (a diode inserted in that step gets its access points there), the metrics reports, IR drop analysis and GDS merge are left out, and our corner report writes the area figures that the rows read. The hold margin of timing repair went from 0.1 to 0.2 ns at the same time. The next run (`python3 flow/run.py`, same machine and load) took 535 s of wall time and 1204 CPU s. Its detailed router started from 1498 violations and was clean after five passes (280 s with the antenna check), no net broke the antenna rule afterwards, and all six rows were met: setup slack 0.267 and 1.463 ns, hold slack 0.514 and 0.170 ns at the slow and fast corners, no routing and no antenna violation.

Tried and not kept: ABC's area script, which halves the synthesis time and uses fewer kinds of cells, together with two access points a pin for the pin access. The pin access then took 29 to 38 s instead of 64 s and the detailed route before any antenna repair 465 to 540 CPU s instead of 703 CPU s, over three runs (runs D, E and F under Run time in the datasheet's Training logic flow section). But each of those runs left one or two nets over their antenna ratio after detailed routing, with the margin pass at 20% with jumpers and diodes, at 50% with jumpers only, and at 50% with diodes only (58 diodes), and the repair took 93 to 128 s. The flow is deterministic, so with this RTL that repair would run every time, and those runs came out no faster than the fix above.

The aim of 5 minutes of wall time and 600 CPU s is still missed. The three full passes of the detailed router (58 to 87 s each in the run of the fix) and the pin access (64 s) remain, and neither depends on the number of violations.
