# Flow: detailed routing stuck at the die's right edge

The third flow run with the phase logic (`signoff sim signoff/lane.toml flow --out build/work/rtl/flow3`, OpenROAD flow on the RTL) did not finish within the bench's 20 minutes. The detailed router went from 1728 violations to 36 in five iterations and then stayed at 36 for three more, each taking longer than the one before. All but two were met3 spacing violations at x = 381.19 to 382.13 um, on the right edge, between a pin (`prdata[14]`, `pwdata[6]`, `trim_oa[2]` and others) and VDD, at the 5.44 um pitch of the power rails.

Cause: the die was 382.83 um wide and the core ended at 381.80 um, the platform's default margin of 1 um. The pins on the left and right edges are met3 shapes that reach about 1 um into the die. The last met4 power stripe lay at the core's right edge, and its via stacks to every rail have met3 pads that reach 0.34 um past the core. Pin and pad were then closer than the met3 spacing rule, and the router cannot move either. Whether a stripe lands at the edge depends on the die size, which the core utilisation sets from the cell area, so the two runs before, on other areas, routed cleanly.

Fix (flow/config.mk): a core margin of 2 um keeps every stripe's pads clear of the edge pins whatever the die size. The next run (`--out build/work/rtl/flow4`) routed with no violation, and every flow row was met: setup slack 0.523 ns and hold slack 0.408 ns at the slow corner, 1.473 ns and 0.116 ns at the fast corner, no routing or antenna violation.

The phase logic makes the routed block larger: 6974 cells and 53140 um2 against 4780 cells and 35643 um2 before, of which the eye scan's 16 results and their read path are the largest single part. The flow now takes 1617 CPU s and 738 s of wall time on three cores (`--out build/work/rtl/flow4`, with other jobs on the machine), against 900 to 1022 CPU s and 408 to 470 s before. Detailed routing takes about 1050 CPU s of it, and the second route after the antenna repair about 150 s of wall time.
