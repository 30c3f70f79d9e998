# Phase interpolator on fast quadrature edges

The first pi bench run (`signoff sim signoff/lane.toml pi --corner tt_27C_1v80`, schematic) with the two 2 mA clkbufs of the old clock path in front of the pi gave dnl_lsb = 19.8 and inl_lsb = 10.4. The phase hardly moved for the first 16 codes of every quadrant and then jumped by about 20 steps.

Cause: the clkbuf outputs rose in about 70 ps (20 to 80%) against the 167 ps between I and Q, and the 16 um pairs switched fully on them, so the output followed whichever input was stronger instead of a weighted sum.

Fix: each clkbuf now runs at 150 uA (three tail units) into 3.7 kohm res_high_po loads with a 20 fF MIM capacitor on each output, which gives a 20 to 80% rise near 180 ps and saves about 6.6 mW against the two old clkbufs. The pairs are lvt. A static-code sweep of one quadrant at tt put the MIM load at its flattest between 12 and 30 fF. This removed the jump; the steps that remain are in the notes on quadrant-dependent settling.
