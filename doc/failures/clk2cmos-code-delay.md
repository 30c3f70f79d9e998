# clk2cmos delay follows the code at the cold slow corner

Run: the clock path deck that `signoff sim signoff/lane.toml model --corner ss_m40C_1v71` writes (schematic, commit 12b16dc's circuits, 10 ps step limit), run as plain ngspice with each measured code's pi output crossing printed beside its TG closes.

What was seen: the pi's own crossings advance evenly. Their steps over eight codes are 38.3 to 45.0 ps against 41.7 ps ideal, and the rising and falling crossings lie within 0.3 ps of each other at every code. The TG closes do not. From the pi's rising crossing to the even close, clk2cmos takes 494 ps at the first code of each quadrant, 498 to 500 ps eight codes on, 518 to 520 ps at sixteen and 529 to 533 ps at twenty-four, and back to 494 ps at the next quadrant's first code. The odd close follows the falling crossing by 491 to 498 ps over the first three quarters of each quadrant and by 510 to 511 ps at its last quarter. So the even closes step by 49 to 61 ps inside a quadrant and by 0.5 to 4 ps across each boundary, and over the 16 measured codes they span 666.3 ps, 0.4 ps under the period. At tt_27C_1v80 the even-close steps are 40.0 to 43.0 ps.

Cause: not found yet. The pi's output waveform between its crossings changes with the position inside the quadrant (one input's edge before the crossing, the other's after it), and clk2cmos's AC-coupled, self-biased first stage is slow at this corner (about 0.74 of a period from crossing to close), so its delay depends on that shape and not only on the crossing. The clock path's earlier note (Clock-path sweep reads codes off their held closes) found the same stage's bias following the pi's waveform with a time constant of about 2.5 ns.

Fix: none yet. The phase stays monotonic over the measured codes, so the model accepts it and the lane runs at every corner, but with 0.4 ps to spare. A faster or DC-coupled first stage in clk2cmos is the next thing to try; it changes every TG edge of the lane, so it needs the whole clock path, the TG lead and the lane rows run again.
