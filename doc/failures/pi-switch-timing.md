# Unit switching near the measured crossing

Run: `signoff sim signoff/lane.toml pi --corner CORNER` at all four corners, schematic.

## Retimed row and column terms

What was tried: the code is taken by dynamic flops on the rising edge of dck (the pi gained a `ck` port), placed after the row, column, bus-select and fixed-unit terms, so that a code change reaches the units at one instant however long its decode took. The bench sets each code 0.15 of a period after a dck edge and measures the crossing after the next edge.

What was seen: dnl_lsb 2.91, 0.98, 1.05 and 1.27, inl_lsb 2.20, 1.60, 1.17 and 1.81 at tt, ss_100C, ss_m40C and ff. The slow corners went from 4.05 and 12.5 steps to about 1. At tt every step that crosses a row came out near -0.8 or +2.8, in a pattern that repeated every four codes.

Cause: a probe of codes 3, 4, 5, 39, 40 and 41, each held six periods at tt, showed every settled step between 0.9 and 1.3, but the first crossing after a row change off by +6.8 to -14 ps. The units switched only 20 to 70 ps before that crossing: dck follows the crossing by 290 ps at tt, the local clock buffer took 123 ps, the flop 105 ps and the line drivers 80 ps. A row change moves four units one way on the row switch and three back on the column switches, at slightly different instants, and the crossing caught that glitch. At the slow corners the same chain ends 100 to 160 ps after the crossing, so the next crossing saw a settled step (within 0.5 ps). The chain spreads by about 0.6 of a period from ff to ss_m40C_1v71, so no choice of edge or added delay keeps it clear of the crossing at every corner.

## One flop a unit

Fix: every unit has its own decode gate (t_k = g_p + g_(p-1).b_r), its own flop and its own switch pair straight onto bus x or bus y, so a code step moves exactly one unit at one instant, wherever that instant falls against the crossing. The row switches and the row and column line drivers are gone, which also takes one switch level out from under the pair tails. The pi grew from 463 to 756 devices.

Figures: dnl_lsb 2.18, 1.01, 1.06 and (ff not run), inl_lsb 1.77, 1.30 and 0.80. Inside every quadrant the steps now lie between 0.79 and 1.58 at every corner run. What remained was the first step of the sweep (zero at the slow corners, because there the crossing that follows a flop edge still shows the previous code, so the bench's first step compared code 0 with itself) and the steps at the quadrant boundaries.

Fix for the first step: the sweep now starts from code 127 held through the warm-up, so each of its 128 measured steps is a step between neighbouring codes whichever crossing first shows a code.

## Bus selects at the boundaries

With one flop a unit, the steps at the quadrant boundaries were left. A probe of codes 30 to 35 at tt (each held six periods) put the fixed unit's move 120 to 160 ps before the crossing and the bus y select 7 to 57 ps after it, and the first crossing after the boundary moved 3.1 ps backwards. The selects were 32 um switches whose gate swing kicks the pair tails, although the bus they move is empty.

Tried, in order (dnl_lsb at tt, ss_100C, ss_m40C and ff):
- Selects break before make, on the units' edge: 4.29, 0.82, 0.70 (ff not run). The kick still landed on the crossing at tt.
- Selects taken on the falling edge of dck, half a period before the units, make before break: 1.02, 2.61, 2.95. At the slow corners the kick then landed 170 to 230 ps before a crossing.
- The same with 12 um selects and a half-size dummy on each tail driven by the complementary line: 0.92, 0.59, 0.55 and 64.8 at ff, where the select's move landed on the output's falling crossing and made a runt that the measurement window took for the code's crossing.
- The same with break-before-make selects: 0.90, 0.55, 0.43, and 65.1 at ff for the same reason.
- Two-unit keepers and 1 um unit switches (a lighter bus): the settled step across each boundary grew to 1.84 steps at ss_m40C_1v71 (a probe of codes 30 to 35 held six periods), dnl_lsb 0.52 to 0.98 over the corners (0.94 and 0.98 at the slow ones).
- 12 um selects with dummies, break before make, back on the units' edge, one-unit keepers and 2 um unit switches: 0.54, 0.50, 0.50 and 0.72, inl_lsb 1.11, 1.06, 0.87 and 2.51. This is the design committed with this note.
- Source degeneration of the mixing pairs (106 ohm and 53 ohm a device), to straighten the fast corner's bow: the bow reversed at tt and ss_100C (inl_lsb 3.0 and 3.5 with 106 ohm, 1.8 and 2.3 with 53 ohm), and at ss_m40C_1v71 the smaller swing left dck without edges. Not kept.

What remains: every corner misses dnl_lsb by a step or two near a boundary (largest steps 1.50 at ss_100C and ss_m40C, code 96 to 97), and at ff_m40C_1v89 the mid-quadrant steps reach 1.72, because the fast corner's clkbuf edges and lvt pairs make the mix switch more than interpolate (inl_lsb 2.51). The slow corners bow the other way, so neither the MIM load of the clkbufs nor a fixed pre-distortion of the unit sizes can straighten both.

## Clock path closes at the cold slow corner

Run: `signoff sim signoff/lane.toml frontend --corner ss_m40C_1v71` (the model's block decks, schematic, DFE halves extracted) with the design above.

What was seen: the model stopped with "even TG closes span 669.4 ps, a period or more". The clock path deck's even closes at every eighth code advanced by 48 to 64 ps per eight codes inside each quadrant (41.7 ps expected) and by 1 to 3 ps across each quadrant boundary, although the pi bench at the same corner gives steps of 0.8 to 1.5 at the pi's output crossing. The pi before the retiming showed the same pattern, milder (span 645 ps, 17 to 21 ps across the boundaries). clk2cmos's delay there depends on the code, and its dck high time at held codes was 34 to 155 ps short of half a period.

Fix so far: the bus selects went back to 32 um, which gives the units about 90 mV more headroom at the full bus. The span came out 666.3 ps (`signoff sim signoff/lane.toml clock_path --corner ss_m40C_1v71`), under a period by 0.4 ps, and the pi bench gave dnl_lsb 0.765 at tt and 0.546 at ss_m40C_1v71 (inl_lsb 0.91 and 0.57). In the clean CI run of 2984577 the pi bench with 32 um selects gave dnl_lsb 0.765, 0.453, 0.546 and 0.448 and inl_lsb 0.91, 1.19, 0.57 and 1.83 at tt, ss_100C, ss_m40C and ff, so the INL row is met at every corner and the DNL row at ss_100C and ff. The code dependence of clk2cmos at ss_m40C_1v71 is not understood yet and leaves the model no margin.

## Timing of the boundary codes against the crossing

Run: probe decks in the work area (the pi bench's sweep with the pi's internal nodes saved, then codes 30 to 34, 62 to 66, 94 to 98 and 126 to 2 held four periods each), schematic, at all four corners, with the design of the clean CI run of 2984577. Times are against the rising crossing that the bench measures for the code, negative before it.

| Move | tt_27C_1v80 | ss_100C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| dck after the output's rising crossing | 300 ps | 371 ps | 440 ps | 242 ps |
| unit onto bus x (even quadrants) | -55 ps | +110 ps | +199 ps | -190 ps |
| unit onto bus y (odd quadrants) | -125 ps | +30 ps | +91 ps | -245 ps |
| bus select lines | -79 to +45 ps | +75 to +240 ps | +123 to +320 ps | -100 to -204 ps |
| fixed unit | -117 to -175 ps | -25 ps, or a period late | +25 ps, or a period late | -235 to -280 ps |

What was seen:
- At tt every held code settled to steps between 0.92 and 1.33 by the second crossing, so the misses at tt come from the first crossing alone.
- At 31 to 32, 95 to 96 and 127 to 0 one select line moved 20 to 80 ps before the crossing and the complementary line, which drives that tail's dummy, 70 ps later. The select lines fell fast and rose slowly and one of each pair came an inverter later, so the dummy took its charge back only after the crossing. The first crossing moved 0.4 to 0.5 of a step early (1.42 to 1.54 against 1.06 settled). At 63 to 64 both lines moved within 13 ps of each other and the step was 1.10.
- The first unit onto a bus that has just changed pair (codes 1, 33, 65 and 97) gave 0.22 to 0.76 of a step at the first crossing against 1.27 to 1.33 settled, and the next step caught up (1.43 to 1.62). That pair's tail carries its keeper alone and, with the empty bus on it, about 0.24 pF, so its level followed the new unit over two periods (tqm after unit 0 joins at code 65).
- At ss_m40C_1v71 and ss_100C_1v71 the fixed unit's new select (q1 from 31 to 32, q3 from 95 to 96) and the bus y select were taken a period late. The c5 pin drove about 50 um of gates (the fold's pass gates, the quadrant decode and its own inverter, which in turn drove 47 um), so c5 rose 304 ps after its source edge at ss_m40C_1v71 and the fixed unit's decode missed the dck edge. For that period the fixed unit had no pair, which made the step from 96 to 97 1.55 at ss_m40C_1v71.

## Attempts on the boundary codes

Run: `signoff sim signoff/lane.toml pi --corner CORNER`, schematic, or the same deck with only the pi netlist replaced. Figures are dnl_lsb at tt, ss_100C, ss_m40C and ff unless a corner is named.

- c5 on one small inverter at the pin, then two 10 um inverters for c5 and its complement: 0.765, 0.475, 0.416 and 0.448 (inl_lsb 0.91, 1.19, 0.58 and 1.83). The late selects at the slow corners are gone, ss_m40C_1v71 is met, the narrowest TG pulse rose to 92, 71, 75 and 97% and the divider slips fell to 0, 0, 1 and 0. The clock path deck's even closes at ss_m40C_1v71 span 665.6 ps (666.3 ps with the earlier decode in the same deck). Kept.
- Every flop given a third latch, open while dck is low, so the units, the fixed unit and the selects move on dck's falling edge, half a period later: 0.460 at tt (step 64 at 1.46), 0.531 at ss_m40C_1v71 (steps of 1.43 to 1.53 on the boundaries, duty error 235 ps), with 152 more devices and a quarter more CPU. By the timing above, the slow corners' moves then land about 160 to 350 ps before the next crossing, too close for the boundary codes. Dropped.
- 12 um bus selects with the c5 buffers: 0.537 at tt (0.46 from 0 to 1, 1.48 from 95 to 96), but the clock path deck's even closes span 669.3 ps at ss_m40C_1v71. Dropped.
- Keepers of two units with the c5 buffers, tt only: 0.633. The first-unit steps were met, the boundary steps grew to 1.56 to 1.63 and the pi's power to 5.06 mW. Dropped.
- Select and dummy lines from equal inverters on two nodes that switch together (the flop output through an inverter and through an always-on transmission gate), with the c5 buffers: 0.560 at tt, where the boundary steps are met and the first-unit steps remain (0.44, 1.54, 1.43, 1.55 and 1.42 at steps 0, 1, 33, 65 and 97), and 0.437 at ss_100C_1v71. At ss_m40C_1v71 dck's high time came out 200 ps short, the divider slipped three times and the steps from code 36 to 42 and 102 to 106 alternated between 0 and 2 (dnl_lsb 1.16), so the units there switched on the measured crossing. The clock path deck's even closes span 666.3 ps. Dropped.
- The same with keepers of one and a half units: 0.433, 0.514, 0.567 and 0.444 (inl_lsb 1.01, 1.26, 0.81 and 1.78). The keepers settle the first unit at tt and raise the steps next to the boundaries at the slow corners by 0.1 to 0.15.
- The same with the fixed unit at seven eighths of a unit (3.5 um): 0.420, 0.496, 0.431 and 0.458 (inl_lsb 0.99, 1.20, 0.79 and 1.82), so every corner meets both rows, and the pi draws 4.85 mW at tt. The clock path deck's even closes then span 669.1 ps at ss_m40C_1v71, which the model refuses. The fixed unit alone at seven eighths gave 667.2 ps and keepers of one and a quarter units with it 668.2 ps. Dropped for the span.
- The same with units 0 and 30 also at seven eighths: 0.362 at ss_100C_1v71, but at ss_m40C_1v71 dck slipped (five divider slips, dnl_lsb 2.09). Dropped.
- Device bypass in the pi bench (a solver option): at tt it saved 13 to 20% of the CPU and moved dnl_lsb by up to 0.015 steps, but at ss_m40C_1v71 dck never rose in the start-up run. Not used.

What remains: the clock path deck's even TG closes at ss_m40C_1v71 advance by only 1 to 3 ps over the eight codes before each quadrant boundary (41.7 ps expected) and by 48 to 63 ps over the others, so their span from code 0 to code 120 comes within about a picosecond of a period, and every static change that met the DNL at every corner above pushed it over. The pi bench at the same corner sees steps of 0.8 to 0.95 over the same codes, so the flat stretch comes from clk2cmos's code-dependent delay, not from the pi's phase. At ss_m40C_1v71 dck's high time also moved by 60 to 100 ps between these variants, and two of them slipped the divider, so that corner's figures follow small changes anywhere in the pi. Until clk2cmos's behaviour there is understood, the design keeps only the c5 buffers, and tt_27C_1v80 misses the DNL row (0.765).
