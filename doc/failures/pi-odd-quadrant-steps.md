# Quadrant-dependent settling and the slow-corner bow

Run: `signoff sim signoff/lane.toml pi --corner CORNER` at all four corners, schematic, the design as committed with this note.

What was seen: in the first and third quadrants (codes 0 to 31 and 64 to 95) the steps lie between 0.8 and 1.4 at tt, but in the second and fourth every step that leaves a row from its top (codes 36, 40, 52, 56 and the same in 100 to 120) comes out near zero and the next one near two. At ss_m40C_1v71 these pairs grow to -3.6 and +6, and at ss_100C_1v71 the INL also bows to +4.5 steps in mid-quadrant (dnl_lsb 1.27, 9.05, 5.04 and 1.39 and inl_lsb 1.44, 4.54, 2.80 and 1.57 at tt, ss_100C, ss_m40C and ff).

Cause, as far as it is known: in the odd quadrants the folded weight counts down, so at those codes a unit leaves bus x and eight column-2 units change row node together. The crossing measured 0.38 of a period later has not yet seen the unit leave. Three line-driver schemes were tried (fast rise and slow fall, balanced, fast fall and slow rise); the last gave the figures above and none removed the pairs. The bow at ss_100C_1v71 comes from the clkbuf pole: with high resistors and 100 C its edges are slower and more exponential, and a mix of exponential edges crosses late in mid-quadrant.

A copy of the bench that sets each code 0.46 of a period before its crossing instead of 0.38 (tt_27C_1v80, schematic, not kept) shrank the first pair to 0.70 and 1.83 steps (dnl_lsb 1.00, inl_lsb 1.21) and doubled the duty error to 49 ps, so the unit's departure takes more than 300 ps to settle.

Not fixed. The next step is to find which node holds the unit (hi and lo row nodes, the column lines or the tail of the Q pair), and to size the clkbuf pole for ss_100C_1v71 rather than tt.
