# Shift DAC loading one CTLE output in service

At code 64 the shift DAC lowered the CTLE gain at 1.5 GHz by 0.24 dB and its peak from 2.82 to 2.52 GHz (tt_27C_1v80, CTLE AC bench with the DAC added), and it loaded outp more than outn.

Cause: the sink's outp switch was driven by the sign bit alone, so it stayed on at code 64 and hung the whole sink bank's drain capacitance on outp.

Fix: a zero detect opens that switch at code 64 too, and the switch was halved to 12 um. That brought the loss to 0.18 dB with both outputs loaded alike. The wider source that the range later needed raised it to 0.25 dB at tt (about 30 fF an output, from the PMOS source, its level device and the open switch). The model's CTLE response deck carries the DAC, so the eye includes it.
