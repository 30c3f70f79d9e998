# Weight decode too slow for one code a period

The pi bench at tt_27C_1v80 (schematic) found codes 1 and 2 of every quadrant at the phase of code 0. Probing the decode showed the column term b0 still below 0.4 V 233 ps after the code changed, against about 260 ps left before the output's rising crossing.

Cause: the row and column terms were minimum-size gates driving eight column switches or a pair of row switches each, behind the code driver's own rise of about 100 ps.

Fix: the terms are now gates three to four times minimum, each followed by its own line drivers, and c6 is buffered before the 32 um bus select. The bench also finds the code 0 crossing at its corner in a short first run and sets each code 0.38 of a period before its expected crossing.
