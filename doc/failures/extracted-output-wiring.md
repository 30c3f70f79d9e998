# Slicer outputs too heavily wired in the first drawn dfe_half

The first assembled layout of dfe_half passed DRC and LVS, but on its extracted netlist the select loop failed outright: the loop bench (`signoff run signoff/dfe_half.toml`, slow corners) found no setup within its replica sweep, and at ss_100C_1v71 its worst bit showed a slack of about -110 ps. At tt_27C_1v80 the slicer clock-to-Q at 10 mV rose from 107 ps (schematic) to 431 ps, the 10 mV decision came out wrong (latch_tcq), and the droop bench counted 42 unresolved decisions.

Cause: the slicer output nets carried several times the wiring that the schematic's estimates assumed. Summed from the extraction, ap held 94 fF (an 78, bp 75, bn 87), against 14 fF of estimates (8 fF in dfe_half and 6 fF in the latch). The children were placed in rows with their pads on the far edges, so each output ran as an m3 bus of about 80 um beside its partner (18 fF of ap-an coupling), and the h1 DAC, one 60 um cell with its outputs at both ends, added 32.5 fF inside. The imbalance of about 16 fF between ap and an also acts as an offset larger than the 10 mV test step.

A sweep of added capacitance on the schematic (each of ap, an, bp, bn to ground, loop bench at ss_100C_1v71 with `--schematic`) gives the budget: 79.5 ps of slack with no wiring at all, 65.8 ps with 20 fF, 49.7 ps with 40 fF and -15.9 ps with 80 fF.

Fix: a floor plan built around the slicer outputs. Each slicer latch has a column under it holding its own h1 DAC half and its trim DAC, with their outputs on pads 14.94 um apart, exactly under the latch's qp and qn pads, so each output is one straight m4 line; the select mux, the retiming latch and cal_force stand in the centre column between the two.

With the columns, ap carries 50 fF of wiring (an 46, bp 45, bn 48), of which 38 fF is inside the latch, the h1 DAC half, the trim DAC, the mux and the equaliser. The select loop is still short at ss_100C_1v71 (doc/failures/select-slack-extracted.md).
