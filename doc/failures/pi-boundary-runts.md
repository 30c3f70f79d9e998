# Runts at 2-step moves across the quadrant boundaries

Run: `signoff sim signoff/lane.toml pi --corner CORNER`, schematic, the nine tested moves of the bench (31 to 33 and back, 63 to 65 and back, 95 to 97 and back, 127 to 1 and back, and the 1-step 0 to 127).

What was seen: tg_pulse_min_pct 53.5, 57.1, 57.7 and 27.4 and div_slips 4, 6, 5 and 13 at tt, ss_100C, ss_m40C and ff, against 90 and 0 expected. At 63 to 65 the pi output stayed below zero for a whole half period at tt.

Cause: every boundary move flips c5, and the weight fold (d = c4..c0 xor c5) then sees c5 and most of c4..c0 change together. Whatever the skew between them, the fold passes through other weights for a gate delay, up to 30 units on the wrong bus, while the bus select of c6 or the sign select also moves. The output follows that excursion.

Not fixed. A fold that cannot glitch needs the code to arrive already folded (the RTL can send c4..c0 xor c5), or the quadrant and weight bits latched inside the pi on a clock edge away from the output crossings. Either changes the port list or the logic, so it is left to the lane and logic owners.
