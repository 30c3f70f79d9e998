# Select-loop slack short on the extracted dfe_half

The row select_slack (at least 30 ps at the slow corners) is met on the schematic, 78.3 ps at ss_100C_1v71 with no wire estimates. On the extracted layout it stays short at ss_100C_1v71. Every figure below is from `signoff sim signoff/lane.toml loop --corner ss_100C_1v71` on the netlist named, the last two through `-D netlist=` in a scratch copy whose schematic carries the same change.

| Attempt | What changed | Slack (ps) |
|---|---|---|
| 1 | first floor plan: blocks in rows, long output buses (ap 94 fF) | no setup found, about -110 at the worst bit |
| 2 | output columns under each latch, latch TG feedthrough removed and the latch made mirror-symmetric, replicas of the bench centred on their own thresholds (ap 54 fF) | 14.9 |
| 3 | mirror-symmetric select mux (yp/yn 6.5 fF, ap/an 4.1 fF) | 16.6 |
| 3, trimmed | the same layout with the input pair interdigitated, every slicer of the bench trimmed first as the lane's calibration does | 16.1 |
| trial | ck2cml tail 22 to 33 units and its resistors at 2/3 | 20.6 |
| trial | the same, and the latch tail 22 to 27 units | 25.7 |

Cause: the wiring of the drawn block slows the slicer. At the worst bit (UI 6, slicer A 10 mV past its threshold after an opposite sample) the decision comes 255 ps after the TG close against 193 ps on the schematic, and the mux output settles at 293 ps against 233 ps. The slicer outputs carry about 47 to 51 fF of wiring (15 fF of it inside the latch, 10.5 and 5.8 fF inside the h1 DAC half, 6 fF inside the trim DAC), and the CML clocks 41 and 45 fF, where the schematic assumed none on the outputs beyond the devices. The retiming setup is as on the schematic (23 ps).

The two trials show what it would take: faster clock edges and 23 % more latch current together recover 9 ps and still leave the row 4 ps short, at about 1.4 pJ/bit more energy. Neither was taken, because each changes every latch figure of the datasheet and neither meets the row. The row stays in signoff/pending with the figure of the layout as built, 16.1 ps at ss_100C_1v71 (`signoff run signoff/dfe_half.toml`, which gives 48.7 ps at ss_m40C_1v71). Closing it needs a latch redesign for the extracted load (a larger regeneration pair and tail with lower loads), which belongs with a new review of the latch's sizes.
