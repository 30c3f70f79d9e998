# cml2cmos without level shifting

The first cml2cmos, an NMOS pair with a PMOS mirror load, did not switch at ss_m40C_1v71.

Cause: with the CML input at 1.3 to 1.8 V, the pair's sources sit near 1 V, which leaves the mirror PMOS and the tail without headroom at the slow cold corner.

Fix: lvt source followers shift the input down by about one threshold before the pair. The delay is still 127 to 134 ps at the slow corners against about 120 ps (datasheet).
