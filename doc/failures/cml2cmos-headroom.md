# cml2cmos without level shifting

The first cml2cmos, an NMOS pair with a PMOS mirror load driven straight from the CML levels, had no headroom for the mirror.

Cause: with the CML input at 1.3 to 1.8 V, the pair's sources sit near 1 V and its drains must stay above them, which leaves the mirror PMOS too little gate drive and the tail too little drain voltage at the slow corners.

Fix: lvt source followers shift the input down by about one threshold before the pair. The delay is still 126 to 145 ps at the slow corners against about 120 ps (datasheet).
