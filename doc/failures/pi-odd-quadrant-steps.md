# Quadrant-dependent settling and the slow-corner bow

Run: `signoff sim signoff/lane.toml pi --corner CORNER` at all four corners, schematic, the design as committed with this note.

What was seen: in the first and third quadrants (codes 0 to 31 and 64 to 95) the steps lie between 0.8 and 1.4 at tt, but in the second and fourth every step that leaves a row from its top (codes 36, 40, 52, 56 and the same in 100 to 120) comes out near zero and the next one near two. At ss_m40C_1v71 these pairs grow to -3.6 and +6, and at ss_100C_1v71 the INL also bows to +4.5 steps in mid-quadrant (dnl_lsb 1.27, 9.05, 5.04 and 1.39 and inl_lsb 1.44, 4.54, 2.80 and 1.57 at tt, ss_100C, ss_m40C and ff).

Cause, as far as it is known: in the odd quadrants the folded weight counts down, so at those codes a unit leaves bus x and eight column-2 units change row node together. The crossing measured 0.38 of a period later has not yet seen the unit leave. Three line-driver schemes were tried (fast rise and slow fall, balanced, fast fall and slow rise); the last gave the figures above and none removed the pairs. The bow at ss_100C_1v71 comes from the clkbuf pole: with high resistors and 100 C its edges are slower and more exponential, and a mix of exponential edges crosses late in mid-quadrant.

A copy of the bench that sets each code 0.46 of a period before its crossing instead of 0.38 (tt_27C_1v80, schematic, not kept) shrank the first pair to 0.70 and 1.83 steps (dnl_lsb 1.00, inl_lsb 1.21) and doubled the duty error to 49 ps, so the unit's departure takes more than 300 ps to settle.

Not fixed. The next step is to find which node holds the unit (hi and lo row nodes, the column lines or the tail of the Q pair), and to size the clkbuf pole for ss_100C_1v71 rather than tt.

## One code a period, changed after the previous crossing

The bench now sets each code 0.1 of a period after the previous code's rising crossing and measures the crossing one period later, as the lane uses the pi. With the design above (`signoff sim signoff/lane.toml pi --corner CORNER`, schematic, 15 ps largest step) the row-leaving pairs grew to -5.2 and +7.7 steps at codes 39 and 40 at tt and -9.0 and +10.5 at codes 55 and 56 at ff, so the unit had more time and still arrived late (dnl_lsb 6.66, 4.98, 9.31 and 9.97, inl_lsb 3.49, 3.92, 5.59 and 5.10 at tt, ss_100C, ss_m40C and ff).

Cause: probing the decode at tt (with each bit's true polarity already taken from a local inverter) showed the folded line d2b still below 1.5 V 530 ps after c2 changed, and the row term g6 falling only after the measured crossing. Every folded line drove about 60 um of row-term gates through a minimum pass gate, in odd quadrants straight from the code register's own inv_2 cell. A row term switched by a slowly rising input also fights its series PMOS until the input is near 1.2 V.

Fix: each folded line is rebuffered by two inverters (5 um and 10 um at the output), so the pass gates drive one small gate. Figures: dnl_lsb 1.01, 4.05, 12.5 and 2.88, inl_lsb 1.40, 2.99, 8.50 and 2.54 at tt, ss_100C, ss_m40C and ff. Also taking each bit's true polarity from a local inverter (one more inverter on the odd-quadrant path) was tried and not kept: tt reached 1.43, but both slow corners gave a runt at the 63 to 64 boundary about 90 ps after the settled crossing (dnl_lsb 17.3 and 17.2).

What remains: at the slow corners the row-leaving pairs are still -2 to -3 and +4 to +5 steps in every quadrant, and at ss_m40C_1v71 some pairs reach -11.5 and +13.4 (codes 47 and 48). The decode there needs to settle within about 0.8 of a period, and the boundary runts need the folded code from the logic (see the note on boundary runts).
